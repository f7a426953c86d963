* cp development testbench, DC sweep of vc with UP then DN held on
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

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iib vdd ib 50u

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
vt4 t4_drive 0 {vdd}
rt4 t4_drive t4 1k
vt3 t3_drive 0 0
rt3 t3_drive t3 1k
vt2 t2_drive 0 {vdd}
rt2 t2_drive t2 1k
vt1 t1_drive 0 0
rt1 t1_drive t1 1k
vt0 t0_drive 0 {vdd}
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
set vc_names = ( 0 vc_min mid vc_max vdd )
option noinit

foreach code 21 12 31
  let c = $code
  let bits = vector(6)
  let k = 0
  while k < 6
    let bits[k] = c - 2 * floor(c / 2)
    let c = floor(c / 2)
    let k = k + 1
  end
  alter vt0 dc = bits[0] * const.vdd
  alter vt1 dc = bits[1] * const.vdd
  alter vt2 dc = bits[2] * const.vdd
  alter vt3 dc = bits[3] * const.vdd
  alter vt4 dc = bits[4] * const.vdd
  alter vt5 dc = bits[5] * const.vdd

* UP held on, sink pulls vc down
  alter vup dc = const.vdd
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = const.vdd
  dc vvc 0 $&const.vtop $&const.vstep
  let sink_now = -i(vvc) * 1e6
  let supply_now = -i(vsupply) * 1e6
  meas dc sink_0 find sink_now at=0
  meas dc sink_lo find sink_now at=$&const.vc_min
  meas dc sink_mid find sink_now at=$&const.vmid
  meas dc sink_hi find sink_now at=$&const.vc_max
  meas dc sink_top find sink_now at=$&const.vhigh
  meas dc supply_mid find supply_now at=$&const.vmid
  set sink = ( $&sink_0 $&sink_lo $&sink_mid $&sink_hi $&sink_top )
  set supply = $&supply_mid

* DN held on, source pushes vc up
  alter vup dc = 0
  alter vupb dc = const.vdd
  alter vdn dc = const.vdd
  alter vdnb dc = 0
  dc vvc 0 $&const.vtop $&const.vstep
  let source_now = i(vvc) * 1e6
  meas dc source_0 find source_now at=0
  meas dc source_lo find source_now at=$&const.vc_min
  meas dc source_mid find source_now at=$&const.vmid
  meas dc source_hi find source_now at=$&const.vc_max
  meas dc source_top find source_now at=$&const.vhigh
  set source = ( $&source_0 $&source_lo $&source_mid $&source_hi $&source_top )

* both off, the pump idles into the dump
  alter vdn dc = 0
  alter vdnb dc = const.vdd
  alter vvc dc = const.vmid
  op
  let idle = -i(vsupply) * 1e6
  alter vvc dc = 0.575

  echo "code $code at 0: sink_ua = $sink[1] source_ua = $source[1]"
  let k = 2
  while k < 5
    let mismatch = 200 * ($source[$&k] - $sink[$&k]) / ($source[$&k] + $sink[$&k])
    echo "code $code at $vc_names[$&k]: sink_ua = $sink[$&k] source_ua = $source[$&k] mismatch_pct = $&mismatch"
    let k = k + 1
  end
  echo "code $code at vdd: sink_ua = $sink[5] source_ua = $source[5]"
  echo "code $code: supply_up_ua = $supply supply_idle_ua = $&idle"
end

* EN LOW
* ib goes to zero with it, because the bias cell is off too and an ideal source cannot feed an open pin
alter ven dc = 0
alter iib dc = 0
alter vup dc = const.vdd
alter vupb dc = 0
op
let off_vc = -i(vvc) * 1e6
let off_supply = -i(vsupply) * 1e6
echo "disabled: sink_ua = $&off_vc supply_ua = $&off_supply"
.endc
.end
