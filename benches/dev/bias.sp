* bias development testbench, output currents, presets and start-up
.param vdd=1.2
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.csparam vdd={vdd}

.subckt bias vdd vss en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi
.include ../../build/xschem/bias.spice
.ends

* receiving diode, as in each block
.subckt load in vss
xm in in vss vss sg13_lv_nmos w=8u l=1.5u ng=8
.ends

* NOMINAL, DIODE LOADS
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 vpre_lo vpre_mid vpre_hi bias
vm1 ibc l1 0
xl1 l1 0 load
vm2 ibt l2 0
xl2 l2 0 load
vm3 ib_cp l3 0
xl3 l3 0 load
vm4 ib_fbdiv l4 0
xl4 l4 0 load
vm5 ib_cmlbuf l5 0
xl5 l5 0 load
vm6 ib_mux l6 0
xl6 l6 0 load
vm7 ib_outbuf l7 0
xl7 l7 0 load
vm8 ib_odiv2 l8 0
xl8 l8 0 load
vm9 ib_odiv4 l9 0
xl9 l9 0 load

* OUTPUT VOLTAGE SWEEP, EVERY OUTPUT HELD AT vout
vsupply2 vdd2 0 {vdd}
vout vout 0 0.5
xbias2 vdd2 0 vdd2 s1 s2 s3 s4 s5 s6 s7 s8 s9 p1 p2 p3 bias
vs1 s1 vout 0
vs2 s2 vout 0
vs3 s3 vout 0
vs4 s4 vout 0
vs5 s5 vout 0
vs6 s6 vout 0
vs7 s7 vout 0
vs8 s8 vout 0
vs9 s9 vout 0

* POWER-UP, SUPPLY RAMP OF 1 US WITH en TIED HIGH
vsupply3 vdd3 0 pwl(0 0 1u {vdd})
ren3 vdd3 en3 1k
xbias3 vdd3 0 en3 u1 u2 u3 u4 u5 u6 u7 u8 u9 q1 q2 q3 bias
vu vu 0 0
vu1 u1 lu1 0
xlu1 lu1 0 load
vu3 u3 lu3 0
xlu3 lu3 0 load

.control
set num_threads=1
set names = ( ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4 )

op
let k = 1
while k < 10
  let current = i(vm$&k) * 1e6
  echo "$names[$&k]_ua = $&current"
  let k = k + 1
end
echo "vpre_lo = $&v(vpre_lo)"
echo "vpre_mid = $&v(vpre_mid)"
echo "vpre_hi = $&v(vpre_hi)"
let supply = -i(vsupply) * 1e6
echo "supply_ua = $&supply"

dc vout 0.3 0.8 0.01
let k = 1
while k < 10
  let current = i(vs$&k) * 1e6
  let low = vecmin(current)
  let high = vecmax(current)
  echo "$names[$&k] from 0.3 to 0.8 V: min_ua = $&low max_ua = $&high"
  let k = k + 1
end

option noinit
tran 10n 4u
meas tran startup_ibc_ua find i(vu1) at=3u
meas tran startup_ib_cp_ua find i(vu3) at=3u
let settled = startup_ibc_ua * 1e6
let settled_cp = startup_ib_cp_ua * 1e6
echo "power-up at 3 us: ibc_ua = $&settled ib_cp_ua = $&settled_cp"

alter ven dc = 0
op
let k = 1
let worst = 0
while k < 10
  let current = abs(i(vm$&k)) * 1e6
  if current > worst
    let worst = current
  end
  let k = k + 1
end
let supply = -i(vsupply) * 1e6
echo "disabled: output_max_ua = $&worst supply_ua = $&supply"
.endc
.end
