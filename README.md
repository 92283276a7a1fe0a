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

This is the first cut of the whole channel: every block exists as
transistors and the channel fires at the typical corner with its
calibration logic acting. Nothing is drawn yet, so every figure below comes
from the schematic.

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

## 2. Pins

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

## 3. Results

The table below gives the figures of the specification rows at the typical
corner. Each figure names the bench that made it; the run is
`make sim BENCH=<bench> CORNER=tt` on the commit that carries this README.

RESULTS_TABLE

## 4. Use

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

## 5. Files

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
