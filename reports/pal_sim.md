# PAL chain and Liberty: simulation figures (hand CDL)

Netlist: `cells/pal_buf/pal_buf.cdl` (Wn 1.5 um, Wp 0.3 um, L 0.13 um). ngspice 45, the kit's
`.spiceinit`, one thread. Sine power clocks, 1.2 V peak, pattern ...11101000..., chain of 8
stages plus one dummy (unsampled) stage as the last stage's load. Code: `signoff/sim/`.

## Corners
`cornerMOSlv.lib` `mos_tt` / `mos_ss` set process parameters only (model TNOM 27 C, no
temperature, no supply). Temperature follows the kit's standard-cell Liberty names:
tt 25 C (`typ_1p20V_25C`), ss 125 C (`slow_*_125C`). See the cold-corner finding below.

## Chain (signoff.sim.chain, signoff.sim.sweep -> reports/pal_chain_sweep.json)
| corner | 10 MHz | highest pass in 10/20/50/100/150/200/250 | worst margin at half clock, 10 MHz | energy per stage per cycle, 10 MHz |
|---|---|---|---|---|
| tt 25 C | pass | 100 MHz (finer list: still passes at 140, fails at 150) | 153 mV | 0.643 fJ |
| ss 125 C | pass | 100 MHz (finer list: still passes at 140, fails at 150) | 198 mV | 0.694 fJ |

At 150 MHz stage 0 already fails: the node that won the cycle before keeps about 0.4 V
when the next input is the other rail, and wins again.
Energy: from 0 V meters on each stage's PC and PCB pins, over 20 whole periods after the
warm-up, averaged over the 8 sampled stages (both clock sources' total / 8: 0.693 fJ at tt).
tt energy in fJ: 20 MHz 0.706, 50 MHz 0.957, 100 MHz 1.39.

Temperature matters more than the process corner, and cold is the bad side
(`--temp`, 10/20/50/100 MHz, highest frequency that passes):

| | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 20 MHz | 100 MHz | 100 MHz |
| ss | fails at 10 MHz (stage 0) | 20 MHz | 100 MHz |

So ss at 125 C is not the worst case for function. ss at 27 C fails from 50 MHz, and ss at
-40 C fails at 10 MHz.

Last stage load: a last stage with nothing on its outputs fails at tt 10 MHz. The next
stage's gate is needed as a load.

## Timestep (signoff.sim.stepcheck -> reports/pal_stepcheck_{tt,ss}.json)
The fixed step is T/400. Halving it to T/800 at 10 MHz: the bits stay the same, energy moves
by 0.011 % (tt) and 0.006 % (ss), and the margins by 0.4 mV or less. The Liberty at T/400
compared with T/800 (libcompare): the largest change is 0.30 % (a rise_transition), with no
figure outside 1 % or 0.5 ps.

## Liberty (signoff.sim.liberty -> liberty/acorn_pal_{tt,ss}.lib)
Units are ns, fF, V. index_1 is the own power clock's 10-90 % transition, 0.29517/f, at
f = 50/35/20/10 MHz (5.90, 8.43, 14.76, 29.52 ns). index_2 is the total load,
C_fanout + 0/1/2/5 fF, where C_fanout = the largest A/AB pin cap (tt 4.225 fF, ss 4.075 fF).
Characterization uses one real fanout stage, which drives one more stage. A grounded C
alone does not act like a PAL load: 1-2 fF fails at tt 10 MHz, and every C fails from 25 MHz.
With the fanout stage, every point of the 4x4 grid passes at both corners. Points outside
the grid fail: extra load 10 fF at 50 MHz, 2-5 fF at 75-100 MHz. Because of this,
min_period is 20 ns on the clock pins and max_capacitance is C_fanout + 5 fF on F/FB.

pal_buf_p0 F (PC), delays in ns (p1 and the FB pin are within about 15 %, see caveat):

| | tt cell_rise | ss cell_rise | tt cell_fall |
|---|---|---|---|
| 10 MHz, C_fo | 1.58 | 1.36 | 9.81 |
| 10 MHz, C_fo + 5 fF | 4.82 | 4.62 | 10.61 |
| 50 MHz, C_fo | 1.05 | 1.06 | 2.44 |
| 50 MHz, C_fo + 5 fF | 2.04 | 2.10 | 2.70 |

rise_transition is close to the clock's own transition (for example 29.2 ns at 10 MHz).
Pin caps at tt: A/AB 4.22 fF; own clock pin 11.4 fF (the charge it gives over its rise with one
fanout stage, divided by 1.2 V); pass-through clock pin 0 in the CDL.

Caveat: the delay is the point where the cross-coupled pair resolves. Tiny differences shift it:
p0 and p1, which are mirror images, differ by up to about 15 % (a few mV difference at half
clock). The worst-case history over one pattern repeat is kept. Results are bit-identical when
rerun on this machine.

OpenSTA 3.1.0 (`python -m signoff.sim.stacheck`) reads both files and reports no warning or
error. It times a 4-stage p0/p1 chain as registers clocked by PC/PCB.

## Run times (this machine, 4 workers)
- Liberty, one corner, 32 points: 12-18 s wall (48-71 s of ngspice). Both corners: about 30 s.
- Sweep, 14 chain runs: 27 s. One 8-stage chain run: about 7.7 s. stepcheck: 15 s. resim: about 2 s.
