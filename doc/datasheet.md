# OZGF analysis channel at 1097 Hz

You use this macro as one analysis channel of a filterbank for a fully implantable cochlear-implant processor on IHP SG13G2. It takes a bidirectional microphone current at IIN and returns at IOUT a band-limited current centred at 1097 Hz, compressed by its own envelope. It runs from 1.08 V to 1.32 V over 0 °C to 70 °C, with no trim.

## Function

The input splitter turns the input current into two positive currents whose geometric mean is constant. A class-AB log-domain fourth-order One-Zero-Gammatone filter follows: one bandpass biquad with a zero, then three lowpass biquads. Every biquad has w0 = I0/(nCVT) and Q = I0/IQ, with I0 from the PTAT bias core and C = 10 pF, so the centre frequency does not move with temperature. The output stage copies the filtered current to IOUT and to the envelope detector, a splitter rectifier followed by a log-domain lowpass of about 95 ms. The Q control turns the envelope into IQ for all eight integrators, so Q falls from its designed 8 at rest to 1 for loud inputs and the gain at the centre frequency falls with it.

```
  IIN ──► splitter ──► BP biquad ──► LP biquad ──► LP biquad ──► LP biquad ──► output stage ──► IOUT
                         (I0, IZ, IQ)   (I0, IQ)      (I0, IQ)      (I0, IQ)     │ envelope copy
                                                                                  ▼
                          IQ ×8 ◄── Q control ◄── envelope lowpass ◄── rectifier ──► ENV_OUT
  EN ──► header switch, reference power-down, sequencer rail
  CLK RST_N EN VDDA_OK ──► wake sequencer ──► CLAMP, MUTE, READY
  PTAT reference with start-up ──► mirror bank ──► I0, IZ and every bias line
```

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSS | supply | 1.08 V to 1.32 V | Analog supply, switched inside by a pMOS header |
| VDDD | supply | 1.08 V to 1.32 V | Supply of the EN input and, through a header switched by EN, of the sequencer |
| EN | input | VDDD | Low is power-down and clears the sequencer at once |
| CLK, RST_N | input | VDDD | 32.768 kHz sequencer clock and power-on reset |
| READY | output | VDDD | High once CLAMP and MUTE are released |
| IIN | input | about 0.85 V at tt | Bidirectional input current (the testbenches drive it through 100 MΩ and 2 pF) |
| IOUT | output | 0.3 V to VDDA − 0.3 V | Bidirectional output current into a stimulator-input mirror |
| ENV_L1, ENV_L2, ENV_H1, ENV_H2 | input | current | Neighbour envelopes, tied off in a single channel |
| ENV_OUT | output | current | Copy of this channel's envelope |

## Operating range

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDDA, VDDD | 1.08 | 1.32 | V |
| Temperature | 0 | 70 | °C |
| IOUT compliance | 0.3 | VDDA − 0.3 | V |
| CLK, nominal | 32.768 | 32.768 | kHz |

## Q control

IQ follows IQ = I0/8 + (7/8) I0 (1 + tanh[β ln((ICP − Ith)/I0control)])/2 with β close to 1 at the typical corner, and lower (a flatter law) at the fast corner and 70 °C, where ICP is the envelope current. Note that the threshold Ith subtracts from the envelope, so it enters the law with a negative sign. The law clips at zero below the threshold, which holds the channel at Q-max (IQ = I0/8) at rest, and it reaches Q-min (IQ = I0) for loud inputs.

## Power-down and wake-up

With EN low the analog header opens, the reference is held off, and the sequencer's rail collapses, so only the EN input and the header drivers draw from VDDD. The power-down current counts VDDA and VDDD together.

In power-down the sequencer's rail is off, so CLAMP and MUTE are low and IOUT is not disconnected. A stimulator-input mirror that stays biased drives current into IOUT, so bias it down with the channel.

When EN rises, the reference starts and raises VDDA_OK as soon as it carries current, well before the bias lines settle. The sequencer then synchronises the release with two clock edges and counts 1280 periods (39.1 ms at 32.768 kHz) with CLAMP and MUTE high. CLAMP holds the envelope at the Q-max state and every filter state at its balance point, and MUTE holds IOUT quiet. Both are released together and READY rises. You can leave CLK running, because the sequencer ignores it once READY is high, and EN low clears it at once with or without a clock.

## Electrical characteristics

<!-- begin run: written by tools/datasheet.py -->
<!-- end run -->

Each figure says whether it comes from the schematic, the extracted bias core or the model. Configured cells means the cells that the configuration names for that bench, in which the bias core is the extracted layout and the sequencer is its RTL. Min and max span the corners tt, ss_cold and ff_hot and the mismatch samples that a row names, and typical is tt. A row that is not met is listed in `signoff/pending` with its reason.

<!-- begin characteristics: written by tools/datasheet.py -->
<!-- end characteristics -->

The input-referred noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in a transient.

### Centre frequency with mismatch

<!-- begin centre_frequency: written by tools/datasheet.py -->
<!-- end centre_frequency -->

## Curves

The curves are drawn by `tools/datasheet.py` from the run named above, except the bias core layout, which `make layout-picture` draws from `layout/bias_core.py`. A curve that the run could not give is listed below with its reason.

<!-- begin missing: written by tools/datasheet.py -->
<!-- end missing -->

| Curve | File |
|---|---|
| Response from Q = 1 to 8 | `datasheet/ac_family.png` |
| Output against input | `datasheet/compression.png` |
| THD against input | `datasheet/thd.png` |
| Input-referred noise density | `datasheet/noise.png` |
| Wake-up | `datasheet/wake.png` |
| Bias core layout | `../layout/bias_core.png` |

![Bias core layout](../layout/bias_core.png)
