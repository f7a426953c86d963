* vc load of the pump and the oscillator, AC at vc_min and vc_max
.param vdd=1.2 vc_min=0.30 vc_max=0.85
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.csparam vc_min={vc_min}
.csparam vc_max={vc_max}

.subckt cp vdd vss up upb dn dnb vc ib trim5 trim4 trim3 trim2 trim1 trim0 en
.include ../../build/xschem/cp.spice
.ends

.subckt bias vdd vss en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi
.include ../../build/xschem/bias.spice
.ends

.subckt vco_core vdd vss p n sp sn vc ibc ibt bank2 bank1 bank0 en
.include ../../build/xschem/vco_core.spice
.ends
.include ../../spice/xfmr.spice
.include ../../spice/vco.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi bias
vsink sink_end 0 0.6
vib_fbdiv ib_fbdiv sink_end 0
vib_cmlbuf ib_cmlbuf sink_end 0
vib_mux ib_mux sink_end 0
vib_outbuf ib_outbuf sink_end 0
vib_odiv2 ib_odiv2 sink_end 0
vib_odiv4 ib_odiv4 sink_end 0
vlow low 0 0
vhigh high 0 {vdd}

* PUMP IDLE AT CODE 21, OSCILLATOR AT BANK CODE 3
vpump vc_pump 0 dc 0.575 ac 1
xpump vdd 0 low high low high vc_pump ib_cp high low high low high low en cp
vvco vc_vco 0 dc 0.575 ac 1
xvco vdd 0 p n vc_vco ibc ibt low high high en vco

.control
set num_threads=1
foreach point vc_min vc_max
  let vc_now = const.$point
  alter vpump dc = vc_now
  alter vvco dc = vc_now
  ac lin 1 10e6 10e6
  let pump_ff = imag(-i(vpump)) / (2 * pi * 10e6) * 1e15
  let vco_ff = imag(-i(vvco)) / (2 * pi * 10e6) * 1e15
  echo "$point at 10 MHz: pump_ff = $&pump_ff vco_ff = $&vco_ff"
  destroy all
end
.endc
.end
