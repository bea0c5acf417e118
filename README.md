# astmic

astmic is a microphone preamplifier for the audio input of a low-power headset radio on IHP SG13G2. A two-stage differential difference amplifier (DDA) is wired as a non-inverting amplifier with 20 dB of gain. Its bias current and its feedback resistors are scaled together by a 16-level thermometer code from the radio's DSP, so the loop gain, the phase margin and the distortion stay put while the supply current and the closed-loop bandwidth follow the code over 12:1, from about 4 kHz at the top code to about 330 Hz at the bottom code. The technique follows the adaptive-power microphone preamplifier of the references (Section II for the gain equations, Section III for the two DACs).

```
             vdl domain                      vdd domain
  code0..14 +-----------+  a0..a16  +-------------+  t, tb   +--------+ ibias +----------------+
 ---------->| sequencer |---------->| lshift_bank |--------->|  idac  |------>|                |
 clk, rst_n |  (cells)  |           |  17 x lshift|--+       +--------+       |      dda       |---+--> out
 test_en    +-----------+           +-------------+  |            ^ iref     |  inp  fbp      |   |
 test_sel                                            |                       |  inn  fbn      |   |
                                                     |       +--------+  fb  +----------------+   |
                                                     +------>|  rdac  |<-----------------------------+
                                                     |       | RS RF CF|  vcm                      |
                                                     |       +--------+                           |
                                                     |       +---------+  itest (replica)         |
                                                     +------>| testmux |<----------------------------+
                                                             +---------+---> test
```

For code k (the number of ones on code0 to code14) the bias current is I(k) = I15 12^((k-15)/15), with 40 uA at the top code, and RS and RF scale as 12^((15-k)/15) from 100 kohm and 900 kohm at the top code. CF (44 pF) across RF sets the bandwidth.

## Results

Figures are from the transistor schematics with estimated wire loads, from the `signoff run signoff/astmic.toml` named under the table. Limits are the specification's, except the two rows marked as the project's own. A row that misses stands in signoff/pending with its reason.

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| gain_20hz_min, gain_20hz_max (20 Hz gain, worst of 16 codes) | 19.7 dB to 20.3 dB | 19.98 to 20.00 dB | 19.96 to 20.00 dB | **15.80** to 20.00 dB, missed at codes 0, 2 and 3 |
| -3 dB frequency, code 0 and code 15 | none | 329 Hz, 3840 Hz | 219 Hz, 2553 Hz | 35 Hz (unbalanced), 6251 Hz |
| noise_top (input noise, 20 Hz to 4 kHz, code 15, 2.2 kohm source) | 10 uVrms | 5.08 uVrms | 4.81 uVrms | 5.46 uVrms |
| noise_flatness (own-band noise spread over the codes) | 3 dB | 1.53 dB | 1.72 dB | **46.5 dB**, missed |
| dynamic_range | 81 dB | 83.95 dB | 84.41 dB | 83.32 dB |
| thd_top (80 mVrms, 1 kHz, code 15) | 1% | 0.0052% | 0.0109% | 0.0034% |
| stability (phase margin, worst of 16 codes and both loads) | 45 deg | 87.5 deg | 90.0 deg | 84.8 deg |
| offset_sigma (top code, 40 mismatch samples) | 1.5 mV | 0.448 mV | not run | not run |
| test_bias_ratio (bias readout against 12^((k-15)/15)) | 5% | 1.19% | 1.14% | 1.37% |
| function_typical, function (200 Hz tone gain after power-up, top code) | 19.7 dB to 20.3 dB | 19.99 dB | 19.97 dB | 19.99 dB |
| power_top | 300 uW | 141 uW | 128 uW | 155 uW |
| current_ratio (bottom code over top code) | 0.1 | 0.089 | 0.089 | 0.090 |
| thd_bottom_mismatch, the project's own (code 0, 100 Hz, 8 samples) | 1% | not run | 0.00038% | not run |
| bias_ratio_mismatch, the project's own (code 0 over 15, 20 samples, mean and 3 sigma) | within 5% | -1.22% to 1.82% | not run | not run |
| step excursion on out, code 0 to 15 and 14 to 15 with the tone, no limit | none | 76.0 mV, 1.8 mV | 78.1 mV, 3.0 mV | 73.5 mV, 1.5 mV |

Run: `.ci/run` (`make test`; its `signoff run` took 1039 s of spec checks) on a clean clone of the commit "Release reset in the thd testbench, whose fast_hot operating point needs it", 2026-12-22. That run's only failure beyond the pending list was a pending row, noise_flatness, that sign-off judges as a stretch row and so fails nothing; it now stands under a key with no colon. "not run" means that the row runs at one corner only. The model, logic, flow and layout rows aren't built yet; signoff/pending lists them.

## Pins

| Pin | Domain | Function |
|---|---|---|
| vdd, vss | 3.0 V to 3.6 V | Analog supply and ground |
| vdl | 1.08 V to 1.32 V | Logic supply |
| iref | vdd | Reference current, 0.25 uA into an NMOS diode |
| vcm | vdd | Common-mode reference at vdd/2 |
| inp, inn | vdd | Microphone input and its return (inn on vcm in single-ended use) |
| out | vdd | Output, for a 5 pF sampling load |
| test | vdd | Test pin, 10 pF of pad and tester |
| code0 to code14 | vdl | Bandwidth code, any 15-bit word (its ones count is used) |
| clk, rst_n, test_en, test_sel | vdl | Tester clock, reset (low active), test mode, bias (0) or output (1) onto test |

In test mode a 4-bit counter steps the 16 codes on each rising edge of clk, and test_sel puts either a replica of the DDA bias current (read by a tester held at vdd/2) or the output onto the test pin.

## Files

| Path | Contents |
|---|---|
| circuits/ | One subcircuit a block: dda, idac, rdac, lshift, lshift_bank, testmux, and astmic wiring them |
| rtl/sequencer.sv | Sequencer, synthesised by `make` into build/sequencer.spice of sg13g2 cells |
| benches/ | ngspice testbenches, one a figure group |
| measure/ | Python measurements that the testbenches call (tone fits, THD, noise integration, loop gain, DAC ratios) |
| signoff/ | Sign-off configuration, the specification's limits and the pending list |
| doc/ | Design review table and design notes |

## Use

`make demo` runs the whole circuit at the typical corner and prints, for each of the 16 codes, the gain at 20 Hz and at 1 kHz (above the -3 dB frequency of the low codes) and the analog supply current.

`make test` is the test command. It builds the sequencer netlist, runs the Python tests, runs `signoff run signoff/astmic.toml` at the three corners, prints signoff/pending, and fails on SIGNOFF FAIL. It took about 20 minutes on 8 cores in the run named under the results. `.ci/run` installs what it needs and calls it.

`make sim BENCH=gain CORNER=slow_cold` runs one testbench at one corner.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with NumPy and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which holds each row and part that isn't met or built yet, with its reason.
