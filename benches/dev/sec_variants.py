# Scratch variants of vco_core for sec_scan.py

def pair_source(ohms, width=None):
    edits = [(r"^XMN3 sp sn vss vss", "XMN3 sp sn spx vss"), (r"^XMN4 sn sp vss vss", "XMN4 sn sp snx vss")]
    if width:
        edits += [(r"^(XMN[34] .*) w=12u l=0.13u ng=6", r"\1 w=%gu l=0.13u ng=%d" % (width, round(width / 2)))]
    return edits, ["Rspx spx vss %g" % ohms, "Rsnx snx vss %g" % ohms]


def pair_width(width, ng=None):
    return [(r"^(XMN[34] .*) w=12u l=0.13u ng=6", r"\1 w=%gu l=0.13u ng=%d" % (width, ng or round(width / 2)))], []


def load(ohms, width=None):
    edits = [(r"^XR5 sp sn vss rppd w=4u l=6.5u m=1 b=0", "* R5 replaced")]
    if width:
        edits += pair_width(width)[0]
    return edits, ["R5x sp sn %g" % ohms]


def gm_source(ohms):
    return [(r"^XMP3 sp gn vdd vdd", "XMP3 sp gn tpx vdd"), (r"^XMP4 sn gp vdd vdd", "XMP4 sn gp tnx vdd")], \
        ["Rtpx vdd tpx %g" % ohms, "Rtnx vdd tnx %g" % ohms]


VARIANTS = {
    "ps20": pair_source(20),
    "ps40": pair_source(40),
    "ps60": pair_source(60),
    "ps30w10": pair_source(30, 10),
    "w10": pair_width(10),
    "r440": load(440),
    "r350": load(350),
    "r300w10": load(300, 10),
    "ts20": gm_source(20),
}
VARIANTS.update({
    "ps30": pair_source(30),
    "ps25": pair_source(25),
    "ps30w14": pair_source(30, 14),
    "ps40w16": pair_source(40, 16),
})


def bleed(width, length, pair=None):
    edits = pair_width(pair)[0] if pair else []
    return edits, ["XMB1 sp vc vss vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" % (width, length),
                   "XMB2 sn vc vss vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" % (width, length)]


VARIANTS.update({
    "b8": bleed(8, 0.5),
    "b16": bleed(16, 0.5),
    "b24": bleed(24, 0.5),
})


def gate_series(ohms):
    return [(r"^XC2 n gn ", "XC2 n gnx "), (r"^XC3 p gp ", "XC3 p gpx ")], \
        ["Rgnx gnx gn %g" % ohms, "Rgpx gpx gp %g" % ohms]


def sec_rc(ohms, farads):
    return [], ["Rrc1 sp rcx %g" % ohms, "Crc1 rcx sn %g" % farads]


VARIANTS.update({
    "g100": gate_series(100),
    "g300": gate_series(300),
    "rc200": sec_rc(200, 40e-15),
    "b4": bleed(4, 0.5),
})


def combine(*parts):
    return [e for p in parts for e in p[0]], [x for p in parts for x in p[1]]


VARIANTS.update({
    "g100b4": combine(gate_series(100), bleed(4, 0.5)),
    "g150": gate_series(150),
    "g100b6": combine(gate_series(100), bleed(6, 0.5)),
})
VARIANTS.update({
    "g50b6": combine(gate_series(50), bleed(6, 0.5)),
    "g70b4": combine(gate_series(70), bleed(4, 0.5)),
})
VARIANTS.update({
    "g50": gate_series(50),
})


def core_tail(width):
    return [(r"^XMN5 tail gc vss vss sg13_lv_nmos w=350u l=0.13u ng=100", "XMN5 tail gc vss vss sg13_lv_nmos w=%gu l=0.13u ng=%d" % (width, round(width / 3.5)))], []


VARIANTS.update({
    "g150t500": combine(gate_series(150), core_tail(500)),
})


# ATTEMPT 3
VARIANTS.update({
    "w8": pair_width(8),
    "w9": pair_width(9, 4),
})


def tail_switch(width=350):
    """The tail as a switch fully on, so the pairs alone set the core current."""
    return [(r"^XMN5 tail gc vss vss sg13_lv_nmos w=350u l=0.13u ng=100",
             "XMN5 tail vdd vss vss sg13_lv_nmos w=%gu l=0.13u ng=%d" % (width, round(width / 3.5)))], []


VARIANTS.update({
    "w8t500": combine(pair_width(8), core_tail(500)),
    "w8t700": combine(pair_width(8), core_tail(700)),
    "w8sw": combine(pair_width(8), tail_switch()),
    "sw": tail_switch(),
    "w9sw": combine(pair_width(9, 4), tail_switch()),
})


def pair_gate(ohms, width=None):
    """Series resistors in the secondary pair's cross-coupling, to lag its drive at the upper mode."""
    edits = [(r"^XMN3 sp sn vss vss", "XMN3 sp sgn vss vss"), (r"^XMN4 sn sp vss vss", "XMN4 sn sgp vss vss")]
    if width:
        edits += pair_width(width)[0]
    return edits, ["Rsgn sn sgn %g" % ohms, "Rsgp sp sgp %g" % ohms]


VARIANTS.update({
    "pg300": pair_gate(300),
    "pg1k": pair_gate(1000),
    "pg3k": pair_gate(3000),
    "w8t1000": combine(pair_width(8), core_tail(1000)),
})
VARIANTS.update({
    "pg600": pair_gate(600),
    "pg1500": pair_gate(1500),
    "pg2k": pair_gate(2000),
})
VARIANTS.update({
    "w10": pair_width(10),
    "w11": pair_width(11, 5),
})
VARIANTS.update({
    "w9t700": combine(pair_width(9, 4), core_tail(700)),
    "w9t1000": combine(pair_width(9, 4), core_tail(1000)),
})
VARIANTS.update({
    "w9t500": combine(pair_width(9, 4), core_tail(500)),
    "w9t600": combine(pair_width(9, 4), core_tail(600)),
})


def tail_source(width, diode, length=0.13, pair=9):
    """A wide tail with its own diode at the same density, in saturation at slow's 0.13 V."""
    fingers = round(width / 3.5)
    return combine(pair_width(pair, 4) if pair == 9 else pair_width(pair), (
        [(r"^XMN5 tail gc vss vss sg13_lv_nmos w=350u l=0.13u ng=100",
          "XMN5 tail gc vss vss sg13_lv_nmos w=%gu l=%gu ng=%d" % (width, length, fingers)),
         (r"^XMN6 ibc ibc vss vss sg13_lv_nmos w=5u l=0.13u ng=1",
          "XMN6 ibc ibc vss vss sg13_lv_nmos w=%gu l=%gu ng=%d" % (diode, length, max(1, round(diode / 3.5))))], []))


VARIANTS.update({
    "cs1400": tail_source(1400, 27),
    "cs2000l2": tail_source(2000, 38, 0.2),
    "cs1400w12": tail_source(1400, 27, pair=12),
})


# ATTEMPT 3, SECONDARY SIDE
def load_silicide(ohms, width=None, ng=None):
    """R5 as an rsil resistor, whose value falls at fast and rises at slow far more than rppd."""
    edits = [(r"^XR5 sp sn vss rppd w=4u l=6.5u m=1 b=0",
              "XR5 sp sn vss rsil w=1u l=%.2fu m=1 b=0" % ((ohms - 9.0) / 7.0))]
    if width:
        edits += pair_width(width, ng)[0]
    return edits, []


VARIANTS.update({
    "sil440": load_silicide(440),
    "sil440w10": load_silicide(440, 10),
    "sil440w9": load_silicide(440, 9, 4),
    "sil400w10": load_silicide(400, 10),
})
VARIANTS.update({
    "sil440w11": load_silicide(440, 11),
    "sil440w9.5": load_silicide(440, 9.5, 5),
})
VARIANTS.update({
    "sil350": load_silicide(350),
    "sil380w11": load_silicide(380, 11),
})


# ATTEMPT 3, CORNER SPREAD OF THE SECONDARY'S BIAS
def tuning_rhigh(negative=True, positive=False):
    """The V to I resistors as rhigh of the same value at tt, whose -2300 ppm/K lifts the hot current."""
    edits = []
    if negative:
        edits.append((r"^XR1 net2 vss vss rppd w=0.5u l=12u m=1 b=0", "XR1 net2 vss vss rhigh w=1u l=4.34u m=1 b=0"))
    if positive:
        edits.append((r"^XR2 vdd net4 vss rppd w=0.5u l=26u m=1 b=0", "XR2 vdd net4 vss rhigh w=1u l=9.42u m=1 b=0"))
    return edits, []


def transconductor_width(width):
    return [(r"^(XMP[34] .*) w=80u l=0.2u ng=40", r"\1 w=%gu l=0.2u ng=%d" % (width, round(width / 2)))], []


VARIANTS.update({
    "rh1": tuning_rhigh(),
    "rh12": tuning_rhigh(True, True),
    "w8m96": combine(pair_width(8), transconductor_width(96)),
    "w8m112": combine(pair_width(8), transconductor_width(112)),
})


def proportional_bleed(fraction, length=0.3, diode=3, pair=None):
    """NMOS sinks on sp and sn that take a fixed fraction of the transconductor current.

    A one-to-one copy of the tuning diode feeds an NMOS diode that the sinks mirror. Taking
    current away from the pair lowers its gm with its gate-source voltage, where a narrower pair
    would raise that voltage and squeeze the transconductors at slow.
    """
    edits = pair_width(pair)[0] if pair else []
    sink = diode * 16 * fraction
    return edits, [
        "XMPR vr vt vdd vdd sg13_lv_pmos w=5u l=0.2u ng=2 m=1",
        "XMNR vr vr vss vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" % (diode, length),
        "XMB1 sp vr vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (sink, length, max(1, round(sink / 4))),
        "XMB2 sn vr vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (sink, length, max(1, round(sink / 4))),
    ]


VARIANTS.update({
    "pb33": proportional_bleed(1 / 3),
    "pb25": proportional_bleed(1 / 4),
})
VARIANTS.update({
    "pb45": proportional_bleed(0.45),
    "pb55": proportional_bleed(0.55),
})


def offset_bleed(gain, offset=1, length=0.3, diode=2):
    """The proportional bleed less a fixed current from ibt, so it stays off low in the window.

    The copy of the tuning diode current first feeds an NMOS sink of ibt times offset, and only
    the rest reaches the diode that the sinks on sp and sn mirror gain times.
    """
    sink = diode * gain
    return [], [
        "XMPR vr vt vdd vdd sg13_lv_pmos w=5u l=0.2u ng=2 m=1",
        "XMNO vr ibt vss vss sg13_lv_nmos w=%gu l=1u ng=1 m=1" % (2 * offset),
        "XMNR vr vr vss vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" % (diode, length),
        "XMB1 sp vr vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (sink, length, max(1, round(sink / 4))),
        "XMB2 sn vr vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (sink, length, max(1, round(sink / 4))),
    ]


VARIANTS.update({
    "ob15": offset_bleed(15),
    "ob12": offset_bleed(12),
})


def sink_load(width, length=0.3):
    """The bleed's sinks with their gates at vss, for their capacitance on the secondary alone."""
    return [], ["XMB1 sp vss vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (width, length, max(1, round(width / 4))),
                "XMB2 sn vss vss vss sg13_lv_nmos w=%gu l=%gu ng=%d m=1" % (width, length, max(1, round(width / 4)))]


VARIANTS.update({
    "sink16": sink_load(16),
    "pb33s": proportional_bleed(1 / 3, length=0.13, diode=1.3),
})


# TUNING CURRENT LIMIT ABOVE THE WINDOW
def tuning_limit(width, base=None):
    """An NMOS in series with MN23, gated from the ibt diode, caps the V to I's NMOS half."""
    edits, extra = base or ([], [])
    return edits + [(r"^XMN23 vt net3 vss vss", "XMN23 vt net3 tlim vss")], \
        extra + ["XMNL tlim ibt vss vss sg13_lv_nmos w=%gu l=1u ng=1 m=1" % width]


VARIANTS.update({
    "sil440w10": VARIANTS["sil440w10"],
    "lim24": tuning_limit(2.4, load_silicide(440, 10)),
    "lim32": tuning_limit(3.2, load_silicide(440, 10)),
})
VARIANTS.update({
    "lim48": tuning_limit(4.8, load_silicide(440, 10)),
    "lim40": tuning_limit(4.0, load_silicide(440, 10)),
})
