# div_cml2: late start under a running clock

In the first out_modes runs a div_cml2 enabled while its clock already ran took 5 to 7 ns to divide,
and at typical /2 and /4 never reached the spine. We took this for a stable balanced state and first
added a start pulse that pulled outp low for 2 ns after en rose. The divider still came out of the
pulse balanced and started only when the en2 retiming latch disturbed its clock.

The probes showed the real cause. With en low the cell grounded its clock bias node, so when en rose
the 50 uA from the bias cell had to recharge the ib diode and both clock gates (about 90 fF each
through 10 kOhm). The clock gates reached their bias only after about 4 ns, and until then the
latches ran at a fraction of their current, with a cross-pair gain below one. Holding outp low
during that time did not define any state, because the slave pulled outn low in every half cycle
and both outputs sat low.

What we kept:

- The clock bias stays up while en is low. A 60 um PMOS header between vdd and the four loads is
  switched by en instead, so the cell still draws no current when it is off (its outputs then sit
  near vss, not vdd). Its drop is about 40 mV at 1.5 mA.
- A start pulse of about 0.85 ns at typical (en through 6 kOhm into 150 fF, squared up by two inverters and a
  NOR with enb) pulls outp low through a 1 um NMOS and releases it abruptly. A slow release let the
  latches follow the balanced state.

We checked the start with the cell alone, driven through 50 Ohm with 0.8 Vppd, 20 fF on every
input and output, and en rising under the running clock. The time is from en to the first of an
unbroken run of correct periods.

| corner | 6.4 GHz in | 3.2 GHz in |
|---|---|---|
| tt 1.2 V 27 C | 1.1 ns | 1.6 ns |
| ss 1.14 V 125 C | 1.7 ns | 1.9 ns |
| ff 1.26 V -40 C | 1.3 ns | 1.0 ns |

With 0.5 Vppd at ss the cell runs at its own rate at both input frequencies. This is its input
sensitivity, not the start, and it is what stops /2 and /4 at the slow corner in out_modes (see the
note "Output path: second attempt").
