# Oscillator core

The oscillator is an LC tank on the primary of a transformer, with no varactor. The secondary is
driven by a transconductor from the primary voltage, so the control voltage sets the gain A from
primary to secondary voltage and, through it, the inductance seen by the tank (Yang and Tsai,
"High-Frequency Low-Noise Voltage-Controlled LC-Tank Oscillators Using a Tunable Inductor
Technique", sections 2.1 and 3.2). A larger vc raises A, which raises the effective inductance and
lowers the frequency, so the gain is negative.

## Operation

- The core is a complementary cross-coupled pair (NMOS 120 um, PMOS 200 um, L = 0.13 um, rf layout)
  on the primary (p, n), with an NMOS tail mirrored 70 times from ibc. At 1.2 V the PMOS pair sets
  the core current near 2 mA, and the tail acts as a limit at the fast corner.
- The transformer (spice/xfmr.spice) has a 0.69 nH primary and a 4 nH secondary and k = 0.6. At
  6.4 GHz the primary's Q is 11.7 alone and 10.4 coupled, the secondary's 10.4 and 10.2 (see the
  note on the transformer model). It stays outside the drawn cell, and its substrate returns to vss.
- Two PMOS transconductors (80 um, L = 0.2 um) have their sources at vdd and their gates coupled to
  n and p through 390 fF. They inject into sp and sn a current in phase with the primary voltage.
  Their gates are biased through 5 kOhm from the tuning mirror diode, so each carries 16 times
  the diode current.
- The secondary carries an rsil resistor across the winding (432 Ohm at tt, 296 Ohm at fast and
  641 Ohm at slow) and a 10 um NMOS cross-coupled pair that is self-biased by the transconductor
  current. The pair cancels part of the load. rsil's spread over the corners follows the pair's gm,
  so with the core off the secondary stays below oscillation at fast and still de-damps the tank at
  slow (see the note on the third stability attempt).
- The tuning current comes from a complementary V to I into the tuning diode MP11. An NMOS with
  about 6.4 kOhm of degeneration adds current as vc rises. Its drain goes to its own PMOS diode and
  is mirrored twice into MP11, so it keeps its headroom at the top of the window. A PMOS with about
  13.7 kOhm of degeneration subtracts less current as vc rises, and an offset of about 80 uA from
  ibt keeps the sum positive. The NMOS half carries the top of the window and the PMOS half the
  bottom, so there is no dead zone between vc_min and vc_max (see the note on the tuning linearity).
- The bank has three binary bits of cap_cmim pairs (6.55, 9.3 and 13.1 um squares) with NMOS
  switches across the primary. An off switch has both drains pulled to vdd through rppd from the
  inverted bit (see the note on the bank switches). Code 0 is the fastest band.
- en low pulls the tail gate to vss and the tuning mirror gate to vdd, which stops the core and the
  tuning current.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V |
| p, n | inout | primary (tank) |
| sp, sn | inout | secondary, to the transformer only |
| vc | in | control voltage |
| ibc | in | 50 uA for the core tail |
| ibt | in | 50 uA for the tuning offset |
| bank2 to bank0 | in | bank code, a larger code adds capacitance |
| en | in | enable, active high |

## Results of the first testbenches

These figures come from the first version of the testbenches, which loaded the tank with capacitors.
The testbenches now use the bias cell and the real loads, and their figures are in the note on the
oscillator testbenches with the real tank loads.

The first testbenches loaded each side of the tank with 20 fF for the divider and buffer inputs and 5 fF of
wire, feed ibc and ibt from ideal 50 uA sources, and start the oscillator with a 50 fC kick. Each
point of vco_bands is a 7.5 ns transient, measured over whole periods after 3.5 ns, for every code
and seven control voltages from vc_min to vc_max. The secondary testbench first runs the oscillator
normally at code 3 to find the common mode of p and n at each control voltage. It then sets ibc to 0
and holds p and n at that level through 25 Ohm a side, because the core PMOS pair has no tail and
would otherwise keep its negative resistance. A 20 fC kick is then put on the secondary at every code
and at six control voltages from 0 V to vdd, once with k = 0.6 and once with k = 0.

| corner | f_low (MHz) | f_high (MHz) | overlap (% of step) | Kvco mid (MHz/V) | abs Kvco range (MHz/V) | local gain over secant | least swing (mV ppd) | current (mA) | secondary envelope ratio |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5883 | 6773 | 33.5 | -300 | 174 to 378 | 0.78 to 1.15 | 799 | 5.0 | 0.0002 |
| slow | 5802 | 6766 | 30.5 | -321 | 148 to 411 | 0.63 to 1.15 | 533 | 4.4 | 0.0000 |
| fast | 5898 | 6727 | 73.8 | -347 | 193 to 416 | 0.65 to 1.16 | 810 | 5.6 | 0.414 |

At the typical corner the bands are 2.0 % (code 7) to 2.7 % (code 0) wide over the window, the step
between band centres is 1.55 to 1.83 %, and codes 3 and 4 at vc = 0.575 V lie at 6334 and 6231 MHz.
The current is the supply current at codes 3 and 4, mid window, with the 100 uA of the references.

With p and n held, the bias currents of the transconductors and of the secondary pair are 0.98 to
1.3 times their averages in normal oscillation at the typical corner. The held values are the
higher ones, because under the full swing the transconductor drains spend part of each cycle near
triode. The held test is therefore the harder one for the secondary.

At code 3 and vc = 0.575 V, with typical models, the frequency is 6324.7 MHz at -40 C, 6330.5 MHz at
27 C and 6316.8 MHz at 125 C (hand runs with ideal 50 uA references), which is -7.5 ppm/K end to
end. The bias cell's own temperature coefficient is not included.

## Open points

- The bands are about half as wide as planned (4.5 %), and the mid-band gain is about -300 MHz/V
  against -510 MHz/V. The loop must use the measured gain. A wider band was reached only with a
  secondary that rang on its own or with no start-up at the slow corner (see the other vco notes).
- The local gain is lowest at the bottom of the window, so it stays within 0.63 to 1.16 of the
  secant rather than within 10 %.
- The secondary's margin is smallest at the fast corner above the window (vc near 1 V), with k = 0.
- A hand run at code 3 and vc = 0.575 V with div_cml2, cmlbuf and
  the bias cell in place gave 6310.9 MHz against 6334 MHz with the capacitors (0.4 % lower), and
  the bias cell alone gave the same frequency as the ideal sources. With all three cells a point
  takes about 3.5 times as long, which would put vco_bands far over 5 minutes of CPU a corner.
