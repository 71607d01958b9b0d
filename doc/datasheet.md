# blellipticfilter datasheet

blellipticfilter is a fifth-order, fully differential switched-capacitor elliptic low-pass filter
for the baseband of a low-power receiver, between the mixer and the ADC. It runs from 1.8 V on
SKY130, is clocked at 600 kHz and passes 36 kHz. Passive charge compensation (PCC) is placed at the
first integrator of each section. The filter has no trim, so every figure is untrimmed.

Every figure below comes from the transistor schematic (no block is drawn yet) or from the
project's Python model, as marked, measured by the benches named in the README's table of results.
Figures of the earlier bias cell and virtual-ground switch are marked so; the signoff run of CI
measures every row again on the committed circuit.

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
| passband gain at 5 kHz | every corner | -0.06 to 0.02 dB | -0.5 to 0.5 dB | schematic |
| gain at 30 kHz minus gain at 5 kHz | tt, ss_hot, ff_hot | 0.19, 0.43, 0.14 dB (earlier bias cell and tgv) | -0.5 to 0.5 dB | schematic |
| gain at 30 kHz minus gain at 5 kHz | ss_cold | 0.53 dB, not met | -0.5 to 0.5 dB | schematic |
| rejection at 72 kHz | tt | 56.0 dB | at least 55 dB | schematic |
| attenuation at 80 kHz | tt | 64.0 dB | at least 45 dB | schematic |
| HD3, 10 kHz, 1 Vpp | ss_cold, ss_hot | -63.3, -70.6 dBc | at most -60 dBc | schematic |
| in-band output noise, 0.1 to 36 kHz | tt | 156 uVrms | at most 350 uVrms | model |
| supply current, running | tt | 258 uA (earlier bias cell, 3.58 uA an OTA; each OTA now takes 3.24 uA) | at most 550 uA | schematic |
| supply current, power-down | ff_hot | 1.2 uA | at most 5 uA | schematic |
| enable to ready | every corner | 42.9 us | at most 60 us | schematic |
| output common mode at ready | every corner and 5 mismatch samples | 900.6 to 908.8 mV | 890 to 910 mV | schematic |

The in-band noise is an estimate from .noise: ngspice has no periodic noise analysis and its
devices are silent in transient, so the model adds the kT/C noise of every switched capacitor to
the amplifiers' input noise from .noise of the OTA, each folded by its transfer to the output.

## Use

Hold en low while vdd ramps and for at least two clk1 periods after the clocks start. en is
asynchronous and passes through a two-flop synchroniser; the sequencer then enables the bias and
the clocks with the integrators held in reset for 16 periods, releases them for 8 and raises
ready 26 periods after en. With en low the bias, the clocks to every switch and the amplifiers are
off, and the integrators' reset switches hold both outputs at vcm. The output is valid at the rising edge of clk1, while int5
holds; the ADC samples it while clk2 is high.
