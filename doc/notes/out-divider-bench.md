# out_modes: output dividers in the mode-change bench

Two behaviours of the output dividers were seen in out_modes.

- A div_cml2 that is enabled while its clock runs stays in its balanced state (outp equal to outn)
  in ngspice. In out_modes at typical, with the drawn cells, neither /2 nor /4 ever reaches the
  spine. An earlier version of the cell (6 um cross pairs) did the same alone, with a 6.4 GHz clock
  of 0.16 V a side, and divided when it was enabled from the start of the run. An extra 2 fF on one
  output did not start it, so the balanced state is stable there and not only a symmetry of the
  simulation.
- The second divider is clocked at 3.2 GHz by the first one, with about 0.125 V a side. The 6 um
  version alone gave pulses of 120 to 240 ps in place of 312 ps at typical, and in the source
  setup below /4 fails the duty and runt rows however the mux is timed. At the fast corner, with
  the drawn cells, /2 and /4 start and are clean.

With the drawn cells at typical, out_modes therefore sees no /2 or /4 clock at the spine, and its
swing and duty figures report the /1 clock that leaks through the off select transistor. While the
mux was being designed, the bench was also run with a 6.4 GHz source in place of the oscillator and
on a copy of div_cml2 with its enable tied high, so that both dividers ran from the start. That
copy is a design aid and is not part of the project.

In the second attempt the probes showed that the divider was not held by a stable balanced state.
With en low the cell grounded its clock bias, and after en rose the 50 uA ib took about 4 ns to
bring the clock gates back, so the latches ran at low gain for that time. The cell now keeps its
bias up and switches a header instead, with a short start pulse (see the note "div_cml2: late start
under a running clock"). The copy with its enable tied high is no longer used. The second divider
now divides cleanly at 3.2 GHz at typical and fast. At slow, in out_modes, the first divider does
not lock to the cmlbuf output, so /2 and /4 run at the divider's own rate.
