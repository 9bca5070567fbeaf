# Systematic offset of the amplifier

## Seen in

A run of the landed circuit with d2 and d1 saved, at tt, slow_cold and fast_hot from -40 to 125 C. d2 sat 22 to 74 mV under d1, and V(B) - V(A) without mismatch was 0.11 to 0.79 mV, largest at fast_hot and 125 C, where the pair has the least VSD (0.19 V). VREF moves about 9.4 V per V of offset, so the rise with temperature bent VREF up above 110 C.

## Cause

Each load carries half the tail, which comes from the bias, while each second-stage device carries the core current. The two were equal copies, so the stage ran at 0.65 to 0.77 of the load's current density, and d2 settled under d1 by the difference in VGS and source drop. The pair's finite output resistance turns that difference into offset. The two currents also follow temperature differently: the tail rises 1.99 times from -40 to 125 C and the core current 1.73 times, so no fixed ratio matches them at every temperature.

## Fix

The loads are 1.45 times a stage device in W/L (W58 L4) with the same source drop (xhigh_po w = 4.5, length scaled to match), so the load and the stage run near one density. The currents' different temperature laws leave a residual, and the ratio balances it between the cold end (-0.08 mV at slow_cold, -40 C) and fast_hot at 125 C (+0.07 mV), where the pair has the least VSD and an offset costs most. d2 now sits within about 15 mV of d1 from -40 to 125 C, the pair gains about 75 mV of VSD at 125 C, and the offset without mismatch is under 0.1 mV at every corner and temperature (rows offset_systematic_cold, _room and _hot). The stage and its clamp replica keep their sizes, so the loop and the supply events keep their behaviour.

## Attempts on the way

Each figure is from ngspice runs of the decks that `signoff sim` writes, with the cells of each attempt put in, on the extracted core, with the resistor coefficient on every res_xhigh_po body.

| Attempt | Figure | What went wrong |
|---|---|---|
| stage devices scaled down to 2/3, replica left at its size | offset -7 to -15 mV | the d2 clamp's replica, an eighth of the old stage device, now clamped the stage in regulation |
| stage, replica and floor copies all scaled to 2/3 | offset -0.07 to +0.11 mV | the stage's gm fell, and VREF overshot 5.1% after a 200 ns EN pulse at fast_hot (7.7% with the other changes of note 91) |
| loads scaled up to 1.5 times, stage unchanged | offset -0.098 to +0.025 mV over every corner | the cold end at slow_cold was 2% from the 0.1 mV budget; overshoot at fast_hot 3.5%, as before |
| loads at 1.4 and 1.6 times | -0.064 and +0.111 mV, -0.129 and -0.049 mV at slow_cold -40 C and fast_hot 125 C | the two ends move apart, and 1.45 balances them |

The less degenerated loads raised the noise estimate at tt from 170.0 to 172.3 uVrms. Loads of W85 with 0.85 of the first resistance held it at 170.0 but moved the hot end's offset to +0.09 mV, and the filter capacitor at 1.1 pF instead of 0.9 pF takes it to 167.6 uVrms, at 1.8 us more start time at slow_cold (note 91).

