# agate-zerocross

agate-zerocross is a silicon-strip readout channel for a tracker front-end
chip on SKY130 at 1.8 V. A charge-sensitive amplifier (CSA) with pole-zero
cancellation and a first-order CR-RC shaper of about 18 ns peaking time feed
a CR differentiator with gain. The bipolar pulse crosses its baseline at a
time that does not depend on the charge, and that crossing times the hit.
A 0.3 MIP amplitude discriminator arms the hit, and two 8-bit resistor-string
DACs set both thresholds after a start-up calibration run by a
SystemVerilog sequencer. The channel drives one active-low hit line and a
calibration-done flag. One MIP is 3.84 fC.

This is the first cut of the whole channel. Every block exists as
transistors, and the channel calibrates and fires at all four corners with
its calibration logic acting. Nothing is drawn yet, so every figure below
comes from the schematic.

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
the four corners of the sign-off run (tt 1.8 V 27 C, ss_hot 1.62 V 85 C,
ss_cold 1.62 V -20 C, ff_cold 1.98 V -20 C). All figures come from the
`signoff run` that CI made of commit 95d85ff, on the schematic; the bench
named in the last column made each. The rows of the model, the logic bench
and the logic flow have no bench yet and are listed in `signoff/pending`.

| Row                          | Limit         | tt     | ss_hot | ss_cold | ff_cold | Bench     |
|------------------------------|---------------|--------|--------|---------|---------|-----------|
| Time walk, 0.5 to 3 MIP (ns) | <= 1.5        | 0.39   | 0.86   | 0.97    | 0.28    | channel   |
| Hit errors                   | 0             | 0      | 0      | 0       | 0       | channel   |
| Pulse width at 1 MIP (ns)    | <= 100        | 35.1   | 46.4   | 43.5    | 26.3    | channel   |
| Power (mW)                   | <= 5.5 (tt)   | 5.36   |        |         |         | channel   |
| ENC at 30 pF (e)             | <= 1800       | 1643   | 1719   | 1264    | 1630    | noise     |
| Jitter at 0.5 MIP (ns)       | <= 8          | 2.80   | 3.70   | 2.53    | 2.15    | noise     |
| Linearity, 2 to 15.4 fC (%)  | <= 3 (tt)     | 0.17   |        |         |         | linearity |
| Threshold (MIP)              | 0.2 to 0.4    | 0.287  | 0.308  | 0.312   | 0.284   | threshold |
| Threshold, 8 mismatch samples (MIP) | 0.2 to 0.4 | 0.286 to 0.310 |  |    |         | threshold |
| Amplitude DAC span (mV)      | >= 25         | 59.9   | 55.6   | 56.3    | 64.0    | threshold |
| Zero-cross DAC span (mV)     | >= 25         | 63.4   | 56.9   | 57.3    | 68.4    | threshold |
| Amplitude offset, 3 sigma (mV) | +-25        | 11.6   |        |         |         | offsets   |
| Zero-cross offset, 3 sigma (mV) | +-25       | 11.0   |        |         |         | offsets   |
| CSA phase margin (deg)       | >= 60         | 74.6   | 74.1   | 65.4    | 76.9    | stability |
| Worst loop phase margin (deg) | >= 60        | 73.2   | 74.1   | 65.4    | 70.8    | stability |

The stretch rows are missed: walk reaches 0.97 ns against 0.6 ns, and ENC
1719 e against 1300 e. The offsets are 30 fixed-seed mismatch samples at
tt. Walk is read on the schematic, while the specification binds it with
the differentiator and comparators drawn and extracted, so it stays open
until they are. The ngspice benches calibrate with 7 samples a bit, against
1023 in the product, because ngspice transients are noiseless.

The figure below shows the CSA, shaper and differentiator outputs and
hit_n for 0.5 and 3 MIP in the channel bench at tt of the same run, drawn
by `doc/plot_channel.py` (`make plots`).

![Channel waveforms at tt](doc/channel_tt.png)

A whole-channel run (channel or threshold bench, about 1300 MOSFETs and
7.4 to 8.45 us of circuit time) took 290 to 460 s on one core in that
sign-off run, eight such runs side by side, so the tt and ff_cold channel
runs are over the 6 CPU minutes aimed at. The whole CI run took 19.5 minutes
on 8 cores.

## 3. Use

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Yosys with
read_slang, Python 3 with NumPy and SciPy, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. The last line
that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

```
make            # builds the Verilator model for d_cosim and lints the RTL
make channel    # runs the channel bench at the typical corner and prints its figures
make test       # measurement tests, then signoff run signoff/zerocross.toml
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner.

## 4. Pins

The channel has the following pins. The benches feed every supply through
0.5 ohm and every input through a source impedance with real edges.

| Pin             | Dir    | Description                                                         |
|-----------------|--------|---------------------------------------------------------------------|
| vdd             | supply | 1.8 V (1.62 V to 1.98 V), every block but the CSA input branch      |
| vdd_csa         | supply | same voltage, CSA input branch only, no switching current           |
| vss             | supply | ground                                                              |
| in              | in     | strip input, 30 pF detector to ground                               |
| test_in         | in     | test charge through the on-chip 100 fF MIM capacitor                |
| ibias           | in     | reference current, 10 uA into the pin                               |
| clk             | in     | 50 MHz calibration clock                                            |
| rst_n           | in     | asynchronous reset, active low, starts calibration                  |
| thr5 to thr0    | in     | amplitude threshold above baseline (thr_offset), in 1 mV LSBs       |
| hit_n           | out    | hit, active low, drives 20 fF                                       |
| cal_done        | out    | calibration finished, hits enabled                                  |

The input pfet's source is on vdd_csa while the strip returns to ground, so
a step on vdd_csa acts as input charge: 100 uV through the 30 pF strip is
3 fC, about 0.78 MIP. Disturbances of vdd_csa within the shaping band must
stay below 20 uV.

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

The benches return the 30 pF strip to the board ground, at the far side of
the 0.5 ohm vss feed. Returned through the channel's own vss, the strip
turns the zero-cross comparator's edges at rest into input charge and the
front end oscillates. This is listed in `signoff/pending`.

## 6. Files

The following table lists the main folders.

| Folder          | Contents                                                        |
|-----------------|-----------------------------------------------------------------|
| `spice/`        | cells and the channel top level                                 |
| `rtl/`          | calibration sequencer and its d_cosim wrapper                   |
| `benches/`      | ngspice benches of the specification rows, block benches under `blocks/` |
| `measure/`      | hit-time and threshold measurement of the channel benches       |
| `tests/`        | tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/`      | sign-off configuration, locked limits and the pending list      |
| `doc/`          | design review findings and design failures                      |
