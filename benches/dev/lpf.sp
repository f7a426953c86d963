* lpf development testbench, pre_mid from either rail through the bias ladder, then release
.param vdd=1.2 vc_min=0.30 vc_max=0.85
.temp 27
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt lpf vdd vss vc vpre_lo vpre_mid vpre_hi pre_lo pre_mid pre_hi
.include ../../build/xschem/lpf.spice
.ends

.subckt bias vdd vss en ibc ibt ib_cp ib_fbdiv ib_cmlbuf ib_mux ib_outbuf ib_odiv2 ib_odiv4
+ vpre_lo vpre_mid vpre_hi
.include ../../build/xschem/bias.spice
.ends

.subckt bias_loaded vdd en vpre_lo vpre_mid vpre_hi
xbias vdd 0 en o1 o2 o3 o4 o5 o6 o7 o8 o9 vpre_lo vpre_mid vpre_hi bias
vsink sink_end 0 0.6
v1 o1 sink_end 0
v2 o2 sink_end 0
v3 o3 sink_end 0
v4 o4 sink_end 0
v5 o5 sink_end 0
v6 o6 sink_end 0
v7 o7 sink_end 0
v8 o8 sink_end 0
v9 o9 sink_end 0
.ends

* SUPPLY, BIAS AND SELECTS
* each filter has its own bias cell, so that one ladder does not slow the other
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias_low vdd en lo_a mid_a hi_a bias_loaded
xbias_high vdd en lo_b mid_b hi_b bias_loaded
vsel sel_drive 0 pwl(0 0 20n 0 20.1n {vdd} 2020n {vdd} 2020.1n 0)
rsel sel_drive pre_mid 1k
voff off_drive 0 0
roff off_drive pre_off 1k

* FILTERS FROM 0 V AND FROM VDD
* 0.2 pF on each vc stands for the pump and the oscillator
xlpf_low vdd 0 vc_a lo_a mid_a hi_a pre_off pre_mid pre_off lpf
cload_a vc_a 0 0.2p
xlpf_high vdd 0 vc_b lo_b mid_b hi_b pre_off pre_mid pre_off lpf
cload_b vc_b 0 0.2p
.ic v(vc_a)=0 v(xlpf_low.vz)=0 v(vc_b)={vdd} v(xlpf_high.vz)={vdd}

.control
set num_threads=1
option method=trap
tran 20p 2400n 0 500p

* the ladder sags while it charges the filter, so the error is taken against its unloaded value
let vpre = v(mid_a)[0]
let err_vc_a = abs(v(vc_a) - vpre)
let err_vz_a = abs(v(xlpf_low.vz) - vpre)
let err_vc_b = abs(v(vc_b) - vpre)
let err_vz_b = abs(v(xlpf_high.vz) - vpre)
meas tran t_vc_a when err_vc_a=5m fall=last from=20n to=2020n
meas tran t_vz_a when err_vz_a=5m fall=last from=20n to=2020n
meas tran t_vc_b when err_vc_b=5m fall=last from=20n to=2020n
meas tran t_vz_b when err_vz_b=5m fall=last from=20n to=2020n
meas tran sag min v(mid_a) from=20n to=2020n
meas tran vc_held find v(vc_a) at=2015n
meas tran vc_released find v(vc_a) at=2400n
let from_low_vc_ns = (t_vc_a - 20n) * 1e9
let from_low_vz_ns = (t_vz_a - 20n) * 1e9
let from_high_vc_ns = (t_vc_b - 20n) * 1e9
let from_high_vz_ns = (t_vz_b - 20n) * 1e9
let release_mv = (vc_released - vc_held) * 1e3
echo "from 0 V: vc_ns = $&from_low_vc_ns vz_ns = $&from_low_vz_ns vpre_mid_min_v = $&sag"
echo "from vdd: vc_ns = $&from_high_vc_ns vz_ns = $&from_high_vz_ns"
echo "release: vpre_mid_v = $&vpre vc_move_mv = $&release_mv"
.endc
.end
