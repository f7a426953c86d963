# Reference spur at both ends of the reference range, with the real tank loads

The ref_spur bench finds the lock point of the loaded oscillator at 32 times fref_min and at 32
times fref_max, measures the oscillator gain there, and runs the pump and filter in lock at that
vc. It does this at both ends of the trim range (`TRIM_CODES` of phase_offset, 12 and 31 today), so
it runs four cases, and spur_dbc is the worst of them. Before, it ran code 21 at the middle of the
control window with 20 fF and 5 fF capacitors on the tank and the unused bias outputs held by a
0.6 V source.

## Bench

The oscillator is loaded as in the PLL: the bias cell, fbdiv with fbbuf on its output, and outpath
in /1 with c_spine on each spine output. ib_cp, which has no pump here, ends in an NMOS diode
(8 um, L = 1.5 um), and every static control is driven through 1 kOhm. In the pump decks the eight
unused bias outputs end in the same diodes.

1. Survey: codes 0, 3 and 7 at mid-window, measured over 8 cycles from 3 ns. A quadratic in the
   code through 1/f^2 gives the other codes, and each target takes the code nearest to it. The vc
   guess uses a gain of -300 MHz/V.
2. Gain: two points 50 mV either side of each guess, measured over 16 cycles from 10 ns. The pair
   gives the local gain and the lock vc. If the lock vc lies more than 50 mV from the pair's
   centre, the pair is run again around it (three runs at most). A lock vc outside the control
   window fails the bench.
3. Balance: with vc held at the lock point, the zero-charge skew at each trim code, as in
   phase_offset.
4. Lock: vc and the zero node start at the lock point and run free for one cycle plus two measured
   cycles. The spur comes from the fundamental of the vc ripple and the measured gain at that end.

Every oscillator point is its own run from its own operating point. One operating point, solved
once, is passed to all of them as nodesets.

## What went wrong at first

We first stepped vc and the bank code inside one run, with 0.7 ns or 3 ns between points, to save
the start-up of each point. The tuning follows vc with a time constant of several ns. At the slow
corner, code 4, a step from 0.75 V to 0.85 V moved the frequency by 9 MHz in the following 4.6 ns,
against about 32 MHz settled, and the survey read -30 MHz/V at code 3. These runs were on the
vco_core before the redraw merged from branch vco. Any bench that steps vc inside one transient
reads the gain low unless it waits several tens of ns.

After 10 ns from start-up both gain points still drift by about 0.5 MHz/ns at slow, but by the same
amount, so the gain moves by about 0.2 %.

The lock run used to be 3 settling and 8 measured cycles. On the waveform of the old bench (slow,
code 21), the spur moved by less than 0.02 dB for any window from one settling cycle and two
measured cycles up to the full run, so the bench now runs 1 and 2.

## Results

Run: `signoff sim signoff/enklo.toml ref_spur --corner slow --samples 0` at commit ce57209, on the
schematics.

| fref (MHz) | bank code | lock vc (V) | gain (MHz/V) | trim code | balance skew (ps) | spur (dBc) | ripple (uV) |
|---|---|---|---|---|---|---|---|
| 192 | 4 | 0.471 | -265.1 | 12 | 2.29 | -66.1 | 721 |
| 192 | 4 | 0.471 | -265.1 | 31 | 3.05 | -70.6 | 428 |
| 200 | 1 | 0.679 | -321.3 | 12 | -3.61 | -62.8 | 897 |
| 200 | 1 | 0.679 | -321.3 | 31 | -2.67 | -63.1 | 872 |

| figure | before | now |
|---|---|---|
| spur_dbc | -64.6 | -62.8 (200 MHz, trim code 12) |
| gain used (MHz/V) | -322.9 | -265.1 and -321.3 |
| ripple at the worst case (uV) | 725.5 | 897.2 |
| CPU (s) | 143 | 520 |

The spur rose by 1.8 dB because the ripple at 200 MHz is larger at both trim codes than at code 21
in the middle of the window. The oscillator itself also changed with the merge of branch vco, and
we did not separate the two causes. The 192 MHz end reads 3 to 8 dB lower, with less gain and less
ripple.

The CPU time is 3.6 times the old figure. It comes from the seven oscillator runs with the divider
and the output path on the tank, and from running four cases instead of one. Only the slow corner was
run, as the row asks.
