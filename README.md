# agate-zerocross

agate-zerocross is a silicon-strip readout channel for a tracker front-end
chip on SKY130 at 1.8 V. A charge-sensitive amplifier (CSA) with pole-zero
cancellation and a first-order CR-RC shaper of about 24 ns peaking time
(24.4 ns at tt from the model bench's front-end deck, `make model_records`
at commit ebe1a94) feed a CR differentiator with gain. The bipolar pulse
crosses its baseline at a time that does not depend on the charge, and that
crossing times the hit.
A 0.3 MIP amplitude discriminator arms the hit, and two 8-bit resistor-string
DACs set both thresholds after a start-up calibration run by a
SystemVerilog sequencer. The channel drives one active-low hit line and a
calibration-done flag. One MIP is 3.84 fC.

The channel calibrates and fires at five corners. The differentiator and
the comparator are drawn (`layout/`), pass DRC and LVS, and are simulated
extracted in the channel benches; the other blocks are simulated from their
schematics.

## 1. Block diagram

```
 test_in --| 100 fF MIM
            |
 in --------+--[ csa ]--PZ--[ shaper ]--+--[ follower ]------------[ comparator ]-- amp --+
 (30 pF)        |  vdd_csa              |   amp DAC--[ follower ]------^                   |
                |                       |                                                  |
             replica -> vcm_sh          +--[ differentiator ]--[ follower ]--[ comparator ]-- zc --+
                                                  zc DAC--[ follower ]--------^                    |
                                                                                                   v
 ibias --[ bias ]-- currents, Rf gate, vref_sh, vref_zc, DAC string ends     [ hitgate ] held zc, NAND -- hit_n
 clk, rst_n, thr_offset[5:0] --[ calibration (SystemVerilog, d_cosim) ]-- amp_code, zc_code, cal_done
```

The cells are in `spice/`, one subcircuit a file, and `spice/channel.spice`
is the top level. The sequencer is in `rtl/`.

## 2. Results

The table below gives every row of the specification that has a bench, at
the five corners of the sign-off run (tt 1.8 V 27 C, ss_hot 1.62 V 85 C,
ss_cold 1.62 V -20 C, ff_cold 1.98 V -20 C, ff_hot 1.62 V 85 C with low
res/cap). All figures come from the `signoff run signoff/zerocross.toml`
that CI made on a clean clone of commit 32c637e, with the differentiator and
both comparators extracted and the other blocks on the schematic; the bench
named in the last column made each. The datasheet (`doc/datasheet.rst`)
gives every figure with its minimum and maximum over the corners, the
model, the calibration logic and the known limits.

| Row                          | Limit         | tt     | ss_hot | ss_cold | ff_cold | ff_hot | Bench     |
|------------------------------|---------------|--------|--------|---------|---------|--------|-----------|
| Time walk, 0.5 to 3 MIP (ns) | <= 1.5        | 0.364  | 0.538  | 0.595   | 0.341   | 0.439  | channel   |
| Hit errors                   | 0             | 0      | 0      | 0       | 0       | 0      | channel   |
| Pulse width at 1 MIP (ns)    | <= 100        | 44.7   | 59.0   | 54.8    | 33.6    | 40.4   | channel   |
| Power (mW)                   | <= 5.5 (tt)   | 5.10   |        |         |         |        | channel   |
| Differentiator at rest, pk-pk (mV) | <= 1    | 0.0040 | 0.0130 | 0.0089  | 0.0014  | 0.0021 | channel   |
| Zero-cross edges at rest     | 0             | 0      | 0      | 0       | 0       | 0      | channel   |
| ENC at 30 pF (e)             | <= 1800       | 1335   | 1423   | 1074    | 1288    | 1694   | noise     |
| Jitter at 0.5 MIP (ns)       | <= 8          | 2.46   | 3.52   | 2.47    | 1.75    | 2.63   | noise     |
| Linearity, 2 to 15.4 fC (%)  | <= 3 (tt)     | 1.86   |        |         |         |        | linearity |
| Threshold (MIP)              | 0.2 to 0.4    | 0.286  | 0.311  | 0.311   | 0.285   | 0.262  | threshold |
| Threshold, 8 mismatch samples (MIP) | 0.2 to 0.4 | 0.285 to 0.286 |  |  |     |        | threshold |
| Amplitude DAC span (mV)      | >= 25         | 57.0   | 53.8   | 56.3    | 59.6    | 50.8   | threshold |
| Zero-cross DAC span (mV)     | >= 25         | 60.5   | 53.4   | 54.5    | 67.3    | 51.2   | threshold |
| Amplitude offset, 3 sigma (mV) | +-25        | -12.6 to 11.8 |  |       |         |        | offsets   |
| Zero-cross offset, 3 sigma (mV) | +-25       | -10.6 to 11.8 |  |       |         |        | offsets   |
| CSA phase margin (deg)       | >= 60         | 89.2   | 89.0   | 87.1    | 91.4    | 100.6  | stability |
| Worst loop phase margin (deg) | >= 60        | 70.0   | 70.4   | 70.8    | 68.9    | 67.5   | stability |
| CSA margin, no detector (deg) | >= 45        | 63.9   | 66.1   | 62.9    | 66.9    | 75.2   | stability |

The rows of the model and the calibration logic were added after that run.
The table below gives them from the CI run of commit 34401c8, which gave
the same figures as the runs named in the last column.

| Row                          | Limit         | Figure | Source                                        |
|------------------------------|---------------|--------|-----------------------------------------------|
| Model against transistors, hit time, 0.5 to 3 MIP (ns) | <= 0.5 (tt) | 0.116 | `model` bench, `make model_records` at ebe1a94 |
| Logic bench failures         | 0             | 0      | `logic` bench, `signoff sim` at 9981df3        |
| Unknown outputs after reset (Icarus) | 0     | 0      | `logic` bench, `signoff sim` at 9981df3        |
| Flow violations              | 0             | 0      | `flow` bench, `signoff sim` at 9981df3         |
| Setup slack, slow and fast, 5 % derate (ns) | >= 0 | 1.378 | `flow` bench, `signoff sim` at 9981df3  |
| Hold slack, slow and fast, 5 % derate (ns)  | >= 0 | 0.160 | `flow` bench, `signoff sim` at 9981df3  |

The stretch goal for walk (0.6 ns) is met at every corner, with 5 ps to
spare at ss_cold; the ENC stretch goal (1300 e) is missed at tt, ss_hot
and ff_hot. The offsets are 30 fixed-seed mismatch samples at tt. The
ngspice benches calibrate with 7 samples a bit, against 1023 in the
product, because ngspice transients are noiseless.

The table below gives the same rows with every cell on its schematic, from
`make schematic` at commit 32c637e (Long records, section 4).

| Row (schematic)              | Limit         | tt     | ss_hot | ss_cold | ff_cold | ff_hot |
|------------------------------|---------------|--------|--------|---------|---------|--------|
| Time walk, 0.5 to 3 MIP (ns) | <= 1.5        | 0.246  | 0.431  | 0.527   | 0.246   | 0.336  |
| Hit errors                   | 0             | 0      | 0      | 0       | 0       | 0      |
| Pulse width at 1 MIP (ns)    | <= 100        | 44.7   | 58.9   | 54.7    | 33.7    | 40.4   |
| Power (mW)                   | <= 5.5 (tt)   | 5.10   |        |         |         |        |
| Differentiator at rest, pk-pk (mV) | <= 1    | 0.0036 | 0.0160 | 0.0075  | 0.0012  | 0.0019 |
| Zero-cross edges at rest     | 0             | 0      | 0      | 0       | 0       | 0      |
| ENC at 30 pF (e)             | <= 1800       | 1336   | 1425   | 1074    | 1289    | 1695   |
| Jitter at 0.5 MIP (ns)       | <= 8          | 2.50   | 3.56   | 2.50    | 1.78    | 2.68   |
| Linearity, 2 to 15.4 fC (%)  | <= 3 (tt)     | 1.91   |        |         |         |        |
| Threshold (MIP)              | 0.2 to 0.4    | 0.286  | 0.312  | 0.311   | 0.285   | 0.262  |
| Amplitude DAC span (mV)      | >= 25         | 57.0   | 53.8   | 56.3    | 59.6    | 50.8   |
| Zero-cross DAC span (mV)     | >= 25         | 60.5   | 53.4   | 54.5    | 67.3    | 51.2   |
| Amplitude offset, 3 sigma (mV) | +-25        | -9.3 to 8.2 |   |         |         |        |
| Zero-cross offset, 3 sigma (mV) | +-25       | -9.9 to 11.2 |  |         |         |        |
| CSA phase margin (deg)       | >= 60         | 89.6   | 89.3   | 87.3    | 92.0    | 100.6  |
| Worst loop phase margin (deg) | >= 60        | 71.2   | 71.9   | 72.1    | 69.5    | 69.5   |
| CSA margin, no detector (deg) | >= 45        | 63.9   | 66.1   | 62.9    | 66.9    | 75.2   |

Walk is 0.07 to 0.12 ns longer with the drawn cells extracted than on
the schematic.

The long records (crossings, mismatch, a threshold near 0.4 MIP, seeded
noise, supply steps, the supply ramp, and the channel model at the corners
and the crossings) are summarised in the
document Long records (`doc/records/`), each with the run that made it.

The figure below shows the CSA, shaper and differentiator outputs and
hit_n for 0.5 and 3 MIP in the channel bench at tt of the same CI run,
drawn by `doc/plot_channel.py` (`make plots`).

![Channel waveforms at tt](doc/channel_tt.png)

The whole CI run (`.ci/run` on a clean clone with an empty HOME) took
20.5 minutes on 8 cores and 109 CPU-minutes at commit 34401c8, and 24.2
minutes and 128 CPU-minutes at commit 0967bc5, with the
model, logic and flow benches and three planted faults in zerocross; every
configuration gave SIGNOFF PASS, and the model, logic and flow rows gave the
figures of the table above. Per-bench CPU times were not collected.

## 3. Use

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus
Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, KLayout, Python 3 with NumPy, SciPy and Matplotlib, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. The last line
that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

```
make            # builds the d_cosim sequencer and the channel model, lints the RTL
make channel    # runs the channel bench at the typical corner and prints its figures
make test       # measurement tests, then signoff run signoff/zerocross.toml
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.
`make model_records` runs the model bench at every corner and the model's
long records, `make model_crossings` runs it at the ten crossings, and `make logic_params` renews the parameters of the logic
bench. The flow bench needs OpenROAD-flow-scripts in `$FLOW_HOME` and
Icarus Verilog for the reset test.

### Planted faults

Each configuration lists its planted faults, patches in `tests/faults/`
that `signoff run` applies to a copy of the project. The table below gives
each and the row that catches it.

| Patch                        | Slip                                              | Caught by                      |
|------------------------------|---------------------------------------------------|--------------------------------|
| servo_cap_small.patch        | baseline servo capacitor 7 um square, not 27 um   | loop_phase_margin (zerocross)  |
| shaper_feedback_cap.patch    | shaper feedback capacitor 8 fF, not 16 fF         | enc (zerocross)                |
| zc_apply_wrong_side.patch    | zero-cross code moved up, not down, at apply      | logic_bench (zerocross)        |
| fb_unit_unstrapped.patch     | differentiator feedback unit left unstrapped in the layout | zero_cross_shift (differentiator) |

The shaper capacitor fault also moves the model's parameters: in a
`signoff sim` of the model bench at tt on a patched copy of the tree
committed as 9981df3,
the peaking time went from 24.4 to 17.1 ns and the peak gain from 82.9 to
122.1 mV/MIP.

## 4. Pins

The channel has the following pins. The benches feed every supply through
0.5 ohm and every input through a source impedance with real edges.

| Pin             | Dir    | Description                                                         |
|-----------------|--------|---------------------------------------------------------------------|
| vdd             | supply | 1.8 V (1.62 V to 1.98 V), every block but the CSA input branch and the switching stages |
| vdd_csa         | supply | same voltage, CSA input branch only, no switching current           |
| vss             | supply | ground, and the return of the strip                                 |
| dvdd            | supply | same voltage, the comparators' switching stages and the hit gate    |
| dvss            | supply | ground of the switching stages                                      |
| in              | in     | strip input, 30 pF detector returned to vss                         |
| test_in         | in     | test charge through the on-chip 100 fF MIM capacitor                |
| ibias           | in     | reference current, 10 uA into the pin                               |
| clk             | in     | 50 MHz calibration clock                                            |
| rst_n           | in     | asynchronous reset, active low, starts calibration                  |
| thr5 to thr0    | in     | amplitude threshold above baseline (thr_offset), in 1 mV LSBs       |
| hit_n           | out    | hit, active low, drives 20 fF                                       |
| cal_done        | out    | calibration finished, hits enabled                                  |

The input pfet's source is on vdd_csa while the strip returns to vss, so a
step between vdd_csa and vss acts as input charge: 100 uV through the 30 pF
strip is 3 fC, about 0.78 MIP. The supply-step record read 0.68 to
0.69 MIP at tt and ss_hot, and one hit at tt, for a 100 uV vss step, and at
most 0.139 MIP and no hit for 20 uV on vss or vdd_csa (`make noise_supply`
at commit 32c637e). Disturbances between vdd_csa and vss within the
shaping band must stay below 20 uV; the 100 uV vss rows are listed in
`signoff/pending`. Steps of 100 uV on vdd, dvdd and dvss moved the shaper
by at most 0.0013 MIP in the same run.

## 5. Design notes

The CSA input transistor is the kit's low-threshold 1.8 V pfet
(pfet_01v8_lvt, four 1000/0.5 um devices at about 1.8 mA). With the regular
pfet_01v8 the CSA output fell to 0.77 V at ss_cold, which left no room for
the gate of the pfet feedback resistor. Rf and the pole-zero resistor are
pfet_01v8_lvt pairs in their own n-wells, biased by a replica in the bias
block.

The sequencer has three parameters. SAMPLES (1023 in the product, 7 in the
ngspice benches) sets the majority vote of each bit, SETTLE_CYCLES (16384,
327.68 us at 50 MHz, in the product, 32 in the benches) lets the input settle after reset,
and WAIT_CYCLES (8) lets each DAC string settle after a bit is set.

Every bench returns the 30 pF strip to the channel's own vss, behind its
0.5 ohm feed. The comparators' switching stages and the hit gate sit on
dvdd and dvss, the zero-cross path switches only while armed or
calibrating, and the comparators draw the same current from vdd in either
state, so the front end stays quiet at rest (row rest_differentiator).

## 6. Files

The following table lists the main folders.

| Folder          | Contents                                                        |
|-----------------|-----------------------------------------------------------------|
| `spice/`        | cells and the channel top level                                 |
| `rtl/`          | calibration sequencer and its d_cosim wrapper                   |
| `benches/`      | ngspice benches of the specification rows, block benches under `blocks/`, the model's block benches under `model/` |
| `measure/`      | hit-time and threshold measurement of the channel benches       |
| `tests/`        | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/`      | sign-off configuration, locked limits and the pending list      |
| `layout/`       | drawing scripts of the differentiator and the comparator (KLayout) |
| `records/`      | sign-off configurations of the long records, and their table writer |
| `doc/`          | design review findings, design failures, plots and their generators |
| `doc/records/`  | results tables of the long records (`make records`, `make model_records`), each naming its run |
| `model/`        | real-number channel model, its parameter bench and its long records |
| `logic/`        | calibration logic bench on the model, and the Icarus reset test  |
| `flow/`         | the sequencer's OpenROAD flow script and constraints            |
