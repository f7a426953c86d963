* cp development testbench, DC sweeps of vc at every trim code in use, pump fed by the bias cell
.param vdd=1.2 vc_min=0.30 vc_max=0.85
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.csparam vdd={vdd}
.csparam vc_min={vc_min}
.csparam vc_max={vc_max}

.subckt cp vdd vss up upb dn dnb vc ib trim5 trim4 trim3 trim2 trim1 trim0 en
.include ../../build/xschem/cp.spice
.ends

.subckt bias vdd vss en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi
.include ../../build/xschem/bias.spice
.ends

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
xbias vdd_bias 0 en ibc ibt ib ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi bias
* unused currents end in a source near a mirror's gate voltage
vsink sink_end 0 0.6
vibc ibc sink_end 0
vibt ibt sink_end 0
vib_fbdiv ib_fbdiv sink_end 0
vib_cmlbuf ib_cmlbuf sink_end 0
vib_mux ib_mux sink_end 0
vib_outbuf ib_outbuf sink_end 0
vib_odiv2 ib_odiv2 sink_end 0
vib_odiv4 ib_odiv4 sink_end 0

* CONTROLS, 1 KOHM SOURCE IMPEDANCE
vup up_drive 0 0
rup up_drive up 1k
vupb upb_drive 0 {vdd}
rupb upb_drive upb 1k
vdn dn_drive 0 0
rdn dn_drive dn 1k
vdnb dnb_drive 0 {vdd}
rdnb dnb_drive dnb 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vt5 t5_drive 0 0
rt5 t5_drive t5 1k
vt4 t4_drive 0 0
rt4 t4_drive t4 1k
vt3 t3_drive 0 0
rt3 t3_drive t3 1k
vt2 t2_drive 0 0
rt2 t2_drive t2 1k
vt1 t1_drive 0 0
rt1 t1_drive t1 1k
vt0 t0_drive 0 0
rt0 t0_drive t0 1k

* CONTROL VOLTAGE
vvc vc 0 0.575

xpump vdd 0 up upb dn dnb vc ib t5 t4 t3 t2 t1 t0 en cp

.control
set num_threads=1
let vmid = (vc_min + vc_max) / 2
let vstep = vdd / 120
let vtop = vdd + vstep / 2
let vhigh = vdd - vstep / 100
let code_first = 10
let code_last = 31
let sink_lo = vector(32) * 0
let sink_mid = vector(32) * 0
let sink_hi = vector(32) * 0
let source_lo = vector(32) * 0
let source_mid = vector(32) * 0
let source_hi = vector(32) * 0
let mismatch_worst = 0
let dump_worst = 0
option noinit

let code = code_first
while code <= code_last
  let c = code
  let bits = vector(6)
  let k = 0
  while k < 6
    let bits[k] = c - 2 * floor(c / 2)
    let c = floor(c / 2)
    let k = k + 1
  end
  alter vt0 dc = bits[0] * vdd
  alter vt1 dc = bits[1] * vdd
  alter vt2 dc = bits[2] * vdd
  alter vt3 dc = bits[3] * vdd
  alter vt4 dc = bits[4] * vdd
  alter vt5 dc = bits[5] * vdd

* UP held on, sink pulls vc down and the source runs into the dump
  alter vup dc = vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = vdd
  dc vvc 0 $&const.vtop $&const.vstep
  let sink_now = -i(vvc) * 1e6
  let dump_now = (v(xpump.dump) - v(vc)) * 1e3
  let supply_now = -i(vsupply) * 1e6
  meas dc sink_0 find sink_now at=0
  meas dc sink_a find sink_now at=$&const.vc_min
  meas dc sink_b find sink_now at=$&const.vmid
  meas dc sink_c find sink_now at=$&const.vc_max
  meas dc sink_top find sink_now at=$&const.vhigh
  meas dc dump_up_a find dump_now at=$&const.vc_min
  meas dc dump_up_b find dump_now at=$&const.vmid
  meas dc dump_up_c find dump_now at=$&const.vc_max
  meas dc supply_mid find supply_now at=$&const.vmid
  set up_values = ( $&sink_a $&sink_b $&sink_c $&sink_top $&dump_up_a $&dump_up_b $&dump_up_c $&supply_mid )
  destroy all

* DN held on, source pushes vc up and the sink runs from the dump
  alter vup dc = 0
  alter vupb dc = vdd
  alter vdn dc = vdd
  alter vdnb dc = 0
  dc vvc 0 $&const.vtop $&const.vstep
  let source_now = i(vvc) * 1e6
  let dump_now = (v(xpump.dump) - v(vc)) * 1e3
  meas dc source_0 find source_now at=0
  meas dc source_a find source_now at=$&const.vc_min
  meas dc source_b find source_now at=$&const.vmid
  meas dc source_c find source_now at=$&const.vc_max
  meas dc dump_dn_a find dump_now at=$&const.vc_min
  meas dc dump_dn_b find dump_now at=$&const.vmid
  meas dc dump_dn_c find dump_now at=$&const.vc_max
  set dn_values = ( $&source_a $&source_b $&source_c $&source_0 $&dump_dn_a $&dump_dn_b $&dump_dn_c )
  destroy all

* both off, the pump idles into the dump
  alter vdn dc = 0
  alter vdnb dc = vdd
  alter vvc dc = vmid
  op
  let idle_now = -i(vsupply) * 1e6
  set idle = $&idle_now
  destroy all
  alter vvc dc = 0.575

* results of the three runs, kept in shell variables because destroy drops the plots
  let sink_a = $up_values[1]
  let sink_b = $up_values[2]
  let sink_c = $up_values[3]
  let source_a = $dn_values[1]
  let source_b = $dn_values[2]
  let source_c = $dn_values[3]
  let sink_lo[code] = sink_a
  let sink_mid[code] = sink_b
  let sink_hi[code] = sink_c
  let source_lo[code] = source_a
  let source_mid[code] = source_b
  let source_hi[code] = source_c
  let m_lo = 200 * (source_a - sink_a) / (source_a + sink_a)
  let m_mid = 200 * (source_b - sink_b) / (source_b + sink_b)
  let m_hi = 200 * (source_c - sink_c) / (source_c + sink_c)
  let worst = vector(4)
  let worst[0] = mismatch_worst
  let worst[1] = abs(m_lo)
  let worst[2] = abs(m_mid)
  let worst[3] = abs(m_hi)
  let mismatch_worst = vecmax(worst)
  let offsets = vector(7)
  let offsets[0] = dump_worst
  let offsets[1] = abs($up_values[5])
  let offsets[2] = abs($up_values[6])
  let offsets[3] = abs($up_values[7])
  let offsets[4] = abs($dn_values[5])
  let offsets[5] = abs($dn_values[6])
  let offsets[6] = abs($dn_values[7])
  let dump_worst = vecmax(offsets)
  echo "code $&code sink_ua = $&sink_a $&sink_b $&sink_c source_ua = $&source_a $&source_b $&source_c mismatch_pct = $&m_lo $&m_mid $&m_hi"
  echo "code $&code dump_up_mv = $up_values[5] $up_values[6] $up_values[7] dump_dn_mv = $dn_values[5] $dn_values[6] $dn_values[7]"
  echo "code $&code source_at_0_ua = $dn_values[4] sink_at_vdd_ua = $up_values[4] supply_up_ua = $up_values[8] supply_idle_ua = $idle"
  let code = code + 1
end

* LINEARITY
* each current against code times the unit at code_last, at the same vc and side
let linearity_worst = 0
let code = code_first
while code <= code_last
  let errors = vector(7)
  let errors[0] = linearity_worst
  let errors[1] = abs(100 * (sink_lo[code] / sink_lo[code_last] * code_last / code - 1))
  let errors[2] = abs(100 * (sink_mid[code] / sink_mid[code_last] * code_last / code - 1))
  let errors[3] = abs(100 * (sink_hi[code] / sink_hi[code_last] * code_last / code - 1))
  let errors[4] = abs(100 * (source_lo[code] / source_lo[code_last] * code_last / code - 1))
  let errors[5] = abs(100 * (source_mid[code] / source_mid[code_last] * code_last / code - 1))
  let errors[6] = abs(100 * (source_hi[code] / source_hi[code_last] * code_last / code - 1))
  let linearity_worst = vecmax(errors)
  let code = code + 1
end
let unit_lo = sink_lo[code_last] / code_last
let unit_mid = sink_mid[code_last] / code_last
let unit_hi = sink_hi[code_last] / code_last
echo "unit_ua = $&unit_lo $&unit_mid $&unit_hi"
echo "linearity_worst_pct = $&linearity_worst"
echo "mismatch_worst_pct = $&mismatch_worst"
echo "dump_worst_mv = $&dump_worst"

* EN LOW
* the bias cell goes off with the pump, as it does in the PLL
alter ven dc = 0
alter vup dc = vdd
alter vupb dc = 0
op
let off_vc = -i(vvc) * 1e6
let off_supply = -i(vsupply) * 1e6
echo "disabled: sink_ua = $&off_vc supply_ua = $&off_supply"
.endc
.end
