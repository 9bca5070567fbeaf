# Input pair out of headroom at ff and 125 C

## Seen in

tempco at fast_hot, where the box coefficient after trim came out at 68.5 ppm/C, above the specification's 60 ppm/C.

## Cause

At ff and 125 C, VBE falls to about 0.59 V and the low-threshold pair needs only about 0.28 V of VSG, so the tail sits near 0.87 V. The first NMOS load, a standard-threshold device, held d1 near 0.7 V, which left the pair about 0.17 V of VSD. The pair lost its output resistance, the amplifier's offset grew from 0.04 mV at 27 C to 0.66 mV at 125 C, and that offset, multiplied by the R2/R1 ratio, lifted VREF by about 5 mV at the hot end. A trim at 27 C cannot remove an error that appears only when hot.

Two other suspects were simulated first and changed nothing: the leakage of the amplifier's power-down switch on d2, and the leakage of the start-up's kick and pull-up devices.

## Fix

The NMOS load and the second-stage device are nfet_01v8_lvt. d1 drops by the difference in threshold, the pair keeps its VSD at the hot corner, and the offset at ff and 125 C falls to 0.11 mV. The power-down switch on d2 also got a matched twin on d1 and a longer channel, since its leakage would otherwise add offset at 125 C.

The pair was later widened for the cold corner (note 14), which lowered its tail at the hot one as well, and VREF bent up again at 125 C (52.4 ppm/C at fast_hot). The load then went from W = 1 to W = 2 and the second stage from W = 2 to W = 4, both at L = 8, for a lower VGS, which brought fast_hot back to 42.3 ppm/C.

Every figure in this note comes from ngspice runs of the schematic netlists (`signoff sim` or `signoff run` on the bench named above), not from the model or an extracted layout.

The figures in this note predate the resistor coefficient: every res_xhigh_po body was then flat in temperature, as the combined library runs it (note 16 and the design review table, D1).
