* fbdiv development testbench

* CORNER
* Hand runs change these lines, for example to ss with res_wcs and cap_wcs at 125 C, 1.14 V,
* 7.2 GHz and 0.8 Vppd, or to ff with res_bcs and cap_bcs at -40 C, 1.26 V, 5.6 GHz and 0.8 Vppd.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vsup=1.2
.param fin=6.4g
.param vppd=1.2
.param vcm={vsup/2}

* CELLS
.subckt div_cml2 vdd vss inp inn outp outn ib en
.include ../../build/xschem/div_cml2.spice
.ends
.subckt cml2cmos vdd vss inp inn out
.include ../../build/xschem/cml2cmos.spice
.ends
.subckt div_tspc2 vdd vss clk out
.include ../../build/xschem/div_tspc2.spice
.ends
.include ../../spice/fbdiv.spice

* SUPPLIES
* The rppd bodies (sub!) are tied to ground here.
.global sub!
vsub sub! 0 0
vdd vdd 0 {vsup}
vload vddl 0 {vsup}
vbias vddb 0 {vsup}
ven en 0 {vsup}
iib vddb ib 50u

* TANK SOURCE
* The tank is modelled as 50 ohm a side with 20 fF of wire to the divider.
vsp sp 0 dc {vcm} sin({vcm} {vppd/4} {fin} 0 0 0) ac 1
vsn sn 0 dc {vcm} sin({vcm} {-vppd/4} {fin} 0 0 0)
rsp sp tp 50
rsn sn tn 50
xwp tp 0 cparasitic C=20f
xwn tn 0 cparasitic C=20f
vmp tp inp 0
vmn tn inn 0

xdut vdd 0 inp inn out ib en fbdiv

* FBBUF INPUT LOAD
cload out 0 10f
xlp lo out vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
xln lo out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.options method=trap
.control
set num_threads=1

* input capacitance at 6.4 GHz, small signal at the operating point
ac lin 1 6.4g 6.4g
let cin_ff = 1e15 * imag(i(vmp) / v(inp)) / (2 * pi * 6.4e9)
print cin_ff

* transient, about 50 steps an input cycle
tran 3p 60n 0 3p
let vind = v(inp) - v(inn)
let ck1 = v(xdut.ck1)
let ck2 = v(xdut.ck2)
let ck3 = v(xdut.ck3)
let ck4 = v(xdut.ck4)
let c2d = v(xdut.c2p) - v(xdut.c2n)

* thresholds at half the supply
let vh = v(vdd)[0] / 2
let v20 = 0.4 * vh
let v80 = 1.6 * vh

* frequencies over whole periods
meas tran tin_a when vind=0 rise=20
meas tran tin_b when vind=0 rise=220
meas tran tout_a when v(out)=$&vh rise=3
meas tran tout_b when v(out)=$&vh rise=9
let fin_mhz = 200e-6 / (tin_b - tin_a)
let fout_mhz = 6e-6 / (tout_b - tout_a)
let ratio = fin_mhz / fout_mhz
let tin = 1e-6 / fin_mhz
print fin_mhz fout_mhz ratio

* each output period in input cycles
* A failed meas keeps its old value, so ta and tb are cleared first and a miss shows as pmin 0.
let k = 3
let pmin = 1e9
let pmax = 0
while k < 9
  let ta = 0
  let tb = 0
  meas tran ta when v(out)=$&vh rise=$&k
  let k1 = k + 1
  meas tran tb when v(out)=$&vh rise=$&k1
  let cycles = (tb - ta) / tin
  if cycles < pmin
    let pmin = cycles
  end
  if cycles > pmax
    let pmax = cycles
  end
  let k = k + 1
end
print pmin pmax

* supply current over whole output periods
meas tran iavg avg i(vdd) from=$&tout_a to=$&tout_b
let i_ma = -1e3 * iavg
print i_ma

* large-signal input capacitance from the fundamental at inp
let wt = 2 * pi * fin_mhz * 1e6 * time
let icos = i(vmp) * cos(wt)
let isin = i(vmp) * sin(wt)
let vcos = v(inp) * cos(wt)
let vsin = v(inp) * sin(wt)
meas tran icos_avg avg icos from=$&tout_a to=$&tout_b
meas tran isin_avg avg isin from=$&tout_a to=$&tout_b
meas tran vcos_avg avg vcos from=$&tout_a to=$&tout_b
meas tran vsin_avg avg vsin from=$&tout_a to=$&tout_b
let cin_large_ff = 1e15 * (icos_avg * vsin_avg - isin_avg * vcos_avg) / (vcos_avg * vcos_avg + vsin_avg * vsin_avg) / (2 * pi * fin_mhz * 1e6)
print cin_large_ff

* duty cycle and edges at the output
meas tran tf when v(out)=$&vh fall=1 td=$&tout_a
let duty_pct = 100 * (tf - tout_a) * fout_mhz * 1e6
let w = tout_a - 300p
meas tran tr20 when v(out)=$&v20 rise=1 td=$&w
meas tran tr80 when v(out)=$&v80 rise=1 td=$&w
meas tran tf80 when v(out)=$&v80 fall=1 td=$&tout_a
meas tran tf20 when v(out)=$&v20 fall=1 td=$&tout_a
let rise_ps = 1e12 * (tr80 - tr20)
let fall_ps = 1e12 * (tf20 - tf80)
print duty_pct rise_ps fall_ps

* delay, each stage from the clock edge that moved it
let w = tout_b - 16 * tin
meas tran e4 when ck4=$&vh rise=1 td=$&w
let w = e4 - 8 * tin
meas tran e3 when ck3=$&vh rise=1 td=$&w
let w = e3 - 4 * tin
meas tran e2 when ck2=$&vh rise=1 td=$&w
let w = e2 - 2 * tin
meas tran e1 when ck1=$&vh rise=1 td=$&w
let w = e1 - 2 * tin
meas tran e0 when c2d=0 rise=1 td=$&w
let w = e0 - tin
meas tran ein when vind=0 fall=1 td=$&w
let delay_ps = 1e12 * (tout_b - ein)
let cml_ps = 1e12 * (e0 - ein)
let conv_ps = 1e12 * (e1 - e0)
let tspc_ps = 1e12 * (tout_b - e1)
print delay_ps cml_ps conv_ps tspc_ps
.endc
.end
