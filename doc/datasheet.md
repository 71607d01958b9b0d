# blellipticfilter datasheet

blellipticfilter is a fifth-order, fully differential switched-capacitor elliptic low-pass filter
for the baseband of a low-power receiver, between the mixer and the ADC. It runs from 1.8 V on
SKY130, is clocked at 600 kHz and passes 36 kHz. Passive charge compensation (PCC) is placed at the
first integrator of each section. The filter has no trim, so every figure is untrimmed.

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit 127ee57
(verdict SIGNOFF OPEN: every row met but the five rows of the divided mode, which is not built),
on transistors with the drawn blocks extracted (capacitance only), the high-Q biquad's core
hiq_core and the OTA of int1, int4 and int5, and the other blocks as schematics ("extracted"
below), or from the project's Python model, as marked. The OTAs take 7.29 uA (int1, 36 bias units)
and 3.24 uA (int2 to int5, 16 units) at tt.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V; vss is the substrate |
| inp, inn | analog in | differential input, common mode at vcm, 1 Vpp differential full scale; switched capacitors (see Input) |
| outp, outn | analog out | differential output, valid at the end of clk2, where the ADC samples it (int5 holds through clk2 while the output settles from the ADC's charge sharing); drives the ADC's sampling capacitor |
| vcm | analog in | 0.9 V common-mode reference from outside the macro; the benches drive it through 500 ohm |
| clk1, clk2 | digital in | two-phase non-overlapping clocks at 600 kHz, at least 20 ns apart; clkgen derives the early and late phases of every switch |
| en | digital in | enable, asynchronous, active high; low is power-down |
| ready | digital out | high once the sequenced wake-up has ended and the output is valid |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency (clk1, clk2) | | 600 | | kHz |
| clock non-overlap | 20 | | | ns |
| clock edges | | 5 | | ns |
| input common mode | | 0.9 | | V |
| full-scale input | | 1 | | Vpp differential |
| vcm reference | | 0.9 | | V |
| output load (ADC sampling capacitor, per side) | | 2 | | pF |

## Performance

| parameter | condition | value | limit | source |
|---|---|---|---|---|
| passband gain at 5 kHz | every corner | -0.0709 to -0.0470 dB | -0.5 to 0.5 dB | extracted |
| gain at 30 kHz minus gain at 5 kHz | tt, ss_cold, ss_hot, ff_hot | 0.166, 0.319, 0.198, 0.116 dB | -0.5 to 0.5 dB | extracted |
| gain at 30 kHz minus gain at 5 kHz | tt, five mismatch samples | 0.160 to 0.191 dB | -0.5 to 0.5 dB | extracted |
| rejection at 72 kHz | tt | 61.6 dB | at least 55 dB | extracted |
| attenuation at 80 kHz | tt | 60.2 dB | at least 45 dB | extracted |
| HD3, 10 kHz, 1 Vpp, read 40 ns before the rising edge of clk1 | tt, ss_cold, ss_hot, ff_hot | -73.7, -67.8, -79.0, -79.4 dBc | at most -60 dBc | extracted |
| HD3 improvement from PCC, read as the ADC samples | tt | 7.5 dB (-72.0 against -64.5 dBc without PCC) | at least 6 dB | extracted, sequencer as transistors |
| in-band output noise, 0.1 to 36 kHz | ss_hot | 162 uVrms | at most 350 uVrms | model (estimate), with the extracted core's capacitances |
| supply current, running | tt | 295 uA | at most 550 uA | extracted |
| supply current, power-down | ff_hot | 1.46 uA | at most 5 uA | extracted |
| output in power-down | every corner | 899.96 to 899.98 mV common mode, 0 mV differential | | extracted |
| enable to ready | every corner | 42.9 us | at most 60 us | extracted |
| output common mode at ready | every corner; 5 mismatch samples | 902.1 to 904.8 mV; 898.7 to 905.6 mV | 890 to 910 mV | extracted |
| output common mode at ready, 1 Vpp 10 kHz tone at the input from the start | every corner, output near either end of its swing | 902.1 to 905.2 mV | 890 to 910 mV | extracted |
| bias start-up, enable or supply ramp | every corner; ff, 1.7 V, -40 and 85 C | at most 15.1 us; 15.1 us | at most 20 us | schematic (the bias cell) |
| bias restart after the clocks stop with en high, 20 us and 1 ms | every corner | at most 8.5 and 9.3 us | at most 20 us | schematic (the bias cell) |

The in-band noise is an estimate from .noise: ngspice has no periodic noise analysis and its
devices are silent in transient, so the model adds the kT/C noise of every switched capacitor to
the amplifiers' input noise from .noise of the OTA, each folded by its transfer to the output.

## Input

Each input pin connects in phase 1 (clk1) to the bottom plates of int1's two input branches and
to the far plate of int1's PCC capacitor of the other half: 9 + 11 + 22 units of 102.2 fF, 4.29 pF
a side, charged from its previous level (vcm for the branches, the other pin's level for the PCC
plate), and to nothing in phase 2 (values from design/units.json; netlist/sec1.spice). The
driving stage therefore sees a switched capacitor of 4.29 pF a side at 600 kHz, an average load of
about 390 kohm a side to vcm, with the whole charge asked at the start of phase 1. Its output must
settle that step within phase 1 (813 ns, half the period less the non-overlap): a linear source resistance
below about 20 kohm a side settles it to 0.01% (9.2 time constants); a driver that slews or
settles non-linearly adds its own distortion to the filter's. The tone benches drive each pin from
an ideal sine source through 1 kohm.

## Layout of the high-Q biquad's core

The high-Q biquad's core, hiq_core (both OTAs, their reset switches, every branch and PCC switch
and the common-centroid array of its 890 unit capacitors with 134 dummies), and the OTA alone are
drawn by `layout/hiq_core.tcl` (`make layout`) and judged alone by `signoff/hiq_core.toml`. Each
OTA is drawn in mirror image, so that every coupling between its halves has its mirror and its
common-mode feedback weighs both outputs alike. From the run by `.ci/run` on a clean clone of
commit 127ee57 (verdict SIGNOFF PASS):

| parameter | condition | value | limit | source |
|---|---|---|---|---|
| DRC errors, kit's KLayout deck and Magic's full rules | hiq_caps, ota, hiq_core | 0 | 0 | layout |
| LVS, Magic extraction against the netlist | hiq_caps, ota, hiq_core | match | match | layout |
| area | hiq_core (hiq_caps; ota alone) | 576,021 um2 (197,107; 33,158) | | layout |
| extracted wiring capacitance | hiq_core (hiq_caps; ota alone) | 21.1 pF (12.6; 1.75) | | extracted layout |
| int3's gain at 10 kHz minus the design's | tt, ss_cold, ss_hot, ff_hot | -0.0328, -0.0253, -0.0302, -0.0380 dB | -0.5 to 0.5 dB | extracted layout |

The gain row drives sec1 (schematic, with the extracted OTA) into the extracted core with 1 Vpp
differential at 10 kHz and reads int3's output once a period while it holds (hiqcore bench); the
design's figure, -3.48 dB, is int3's response in the design's network with the unit counts. The
layout keeps the integrators' nets apart from the driven nets (doc/failures.md, The whole filter
on the first extracted core). Every whole-filter figure of the Performance table is simulated on
this extraction.

![hiq_core layout](hiq_core.png)

![ota layout](ota.png)

## Plots

![response](response.png)

The response of the design's network with the unit counts against the elliptic prototype
(design/plot.py, model).

![HD3 spectrum](hd3_spectrum.png)

The hd3 bench's output at tt, read once a period 40 ns before the rising edge of clk1, 120 reads over 200 us
(extracted, signoff run of .ci/run on 127ee57; doc/spectrum_plot.py): HD3 -73.66 dBc, HD2
-115.3 dBc, HD5 -112.8 dBc.

![output noise density](noise.png)

The output noise density of the model's estimate at ss_hot, from the model bench of the signoff
run of .ci/run on 127ee57, with the extracted core's capacitances (doc/noise_plot.py): 162.5 uVrms
over 0.1 to 36 kHz, an estimate from .noise with sampling and
folding estimated, since ngspice has no periodic noise analysis.

## Power-down and wake-up

Hold en low while vdd ramps and for at least two clk1 periods after the clocks start. en is
asynchronous and passes through a two-flop synchroniser; the sequencer then enables the bias and
the clocks with the integrators held in reset for 16 periods, releases them for 8 and raises
ready 26 periods after en. With en low the bias, the clocks to every switch and the amplifiers are
off, and the integrators' reset switches hold both outputs at vcm. The clocks may stop while en is
high: the bias start-up senses the core current and starts the cell again when they return, and
the bias current is within 10% of its final value within 9.3 us of their return. The output is valid at the end of clk2, when int5
holds, and the ADC samples it then; the gain, stop and hd3 benches read it 40 ns before the rising
edge of clk1, clear of the clock edges' charge injection, and the pcc bench as the ADC's switch
opens. The mixer ahead may keep running while the filter wakes: with a full-scale tone at the
input from the start, the output common mode when ready rises is that of the quiet input within a
few mV (wake_tone bench, Performance table).
