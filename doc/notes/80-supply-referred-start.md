# Start-up of the supply-referred gate line

## Seen in

The supply-referred gate line of note 50, with the clamp of note 70, cured the supply returns and the slow ramp, but every start was slow. ramp_fast at slow_cold settled in 100.3 us, and enable at slow_cold did not settle in its window. The first 40 us of the power-up went on two things. d2 climbed from 0 V through the 39 pF compensation capacitor at about 17 mV/us, with only part of the pair's tail, and the gate line stayed at VDD until the stage conducted, since nothing else discharges the depletion capacitance of five mirror gates.

## Fix

Three assists carry the start, and each draws nothing once the core runs.

1. A floor on d2 while the start-up kicks. A follower lifts d2 within a few us to the level at which one replica of a stage device carries half a bias unit, a quarter of the stage's regulating current. The start-up gives the amplifier a new port, start_n, for it.
2. A gate-line pull-down while the mirror is cut off, in the start-up. A copy of M1 is set against half a bias unit, and while the copy carries less, eight bias units pull the gate line down. The pull is bounded and stops as soon as the mirror runs, and the floor then holds the stage at a quarter of its current, so the pull-down does not fire again.
3. The core kick into A is W = 1 instead of 0.42, and its hold capacitor is 2 by 2 um instead of 8 by 8, so the kick lets go about 3 us after TOP passes 0.9 V.

The compensation is 29 pF, down from 39. The d2 clamp of note 70 is held off while the start-up kicks, because at a start its control node is low until the bias runs, and it then held d2 down against the floor. In the tempco bench at tt that ended two of the 40 mismatch samples (9 and 40) in a false solution at 50 C, with TOP near -580 V. The gate-line pull-down's reference conducts only while the start-up kicks, so the released start-up draws no standing current there, and ramp_fast counts the leakage of its two switches in istart_na.

## Attempts on the way

Each figure is settle_us of ramp_fast at slow_cold unless stated. They come from ngspice runs of the decks that `signoff sim` writes, with the cells of each attempt put in, on the extracted core, with the kit's resistor coefficient on every res_xhigh_po body and on the extracted netlist.

| Attempt | Figure | What went wrong |
|---|---|---|
| note 50 circuit | 100.3 us | d2 crawl and gate line held at VDD, as above |
| floor on d2 always on | 73.3 us | the follower leaked 8 nA at rest, 72 mV under d2, a 1.1 mV input offset |
| bleed from the gate line, bias-derived, narrow devices | VREF 1.220 V | W = 0.42 and W = 1 devices did not scale as drawn, and the bleed took 63% of the master's current |
| same with unit devices | 59.3 us | the bleed took tens of us to discharge the gate line |
| replica clamp from VDD, two stacked VSGs | 78.2 us | the stack does not fit in 1.62 V at ss and -40 C and carried 0.2 to 2.7 nA |
| comparator with a PMOS pull-down | 72.4 us | the pull-down stops at its own threshold, 1.1 V standard and 0.82 V low-VT |
| comparator with an NMOS pull-down, no floor | 101.3 us | relaxation oscillation every 12 us, since nothing held the gate line after a release |
| two bias units pulling the gate line while kicked | 60.0 us | at the release the master lost that current, VREF fell 3% and recovered over 20 us |
| core kick removed | 67.9 us | d2 rose only with part of the tail, and the release transient remained |
| tail doubled while kicked | 54.4 us | VREF overshot after the release |
| unbounded comparator pull-down | false solution | on the return from 0.9 V in the brownout bench at tt the gate line reached 0 V and the transient ended with B far outside the rails |
| final circuit | 49.4 us | |

The compensation capacitor trades the start at slow_cold against the phase margin at fast_hot. With the assists, 20 pF gave 44.5 us and 42.7 deg, 24 pF 48.8 us and 50.3 deg, and 29 pF 49.4 us (with the stronger kick) and 57.5 deg.

Figures of the final circuit at every corner stand in README.md, from the sign-off run named there.
