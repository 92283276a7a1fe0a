agate-zerocross datasheet
=========================

1. Description
--------------

agate-zerocross is one readout channel for silicon strips on SKY130 at
1.8 V. A charge-sensitive amplifier (CSA) with pole-zero cancellation and a
CR-RC shaper of about 24 ns peaking time feed an inverting CR
differentiator with gain. The bipolar pulse crosses its baseline at a time
that barely depends on the charge, and a continuous-time comparator on
that crossing times the hit. A second comparator at about 0.3 MIP arms the
hit gate, so a hit needs a pulse above the amplitude threshold. Two 8-bit resistor-string DACs
with source followers set both thresholds, and a calibration sequencer
searches both after reset. The channel drives one active-low hit line and
a calibration-done flag. One MIP is 3.84 fC.

The block diagram below shows the signal path.

::

   test_in --| 100 fF
              |
   in --------+--[ csa ]--PZ--[ shaper ]--+--[ follower ]------------[ comparator ]-- amp --+
   (30 pF)                                |   amp DAC--[ follower ]------^                   |
                                          +--[ differentiator ]--[ follower ]--[ comparator ]-- zc --+
                                                    zc DAC--[ follower ]--------^                    |
   ibias --[ bias ]-- currents, Rf gate, references, DAC ends       [ hit gate ] held zc, NAND -- hit_n
   clk, rst_n, thr_offset[5:0] --[ calibration sequencer ]-- amp_code, zc_code, cal_done

The hit follows the upward zero crossing of the differentiator by the
zero-cross comparator's delay and about 0.7 ns of gate delay, about 36.6 ns
after the charge at tt (channel train of the model bench, CI run of commit
34401c8, and the model's hit-gate deck).

2. Pins
-------

The channel has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - vdd
     - supply
     - in
     - 1.62 to 1.98 V
     - every analog block but the CSA input branch
   * - vdd_csa
     - supply
     - in
     - equal to vdd
     - CSA input branch, no switching current
   * - vss
     - ground
     - in
     - 0 V
     - analog ground and the return of the strip
   * - dvdd
     - supply
     - in
     - equal to vdd
     - comparator output stages, hit gate and sequencer
   * - dvss
     - ground
     - in
     - 0 V
     - ground of the switching stages
   * - in
     - analog
     - in
     - 30 pF detector to vss
     - strip input
   * - test_in
     - analog
     - in
     - 0 to vdd
     - test charge through the on-chip 100 fF MIM capacitor
   * - ibias
     - analog
     - in
     - 10 uA into the pin
     - reference current
   * - clk
     - digital
     - in
     - 50 MHz
     - sequencer clock, needed only until cal_done
   * - rst_n
     - digital
     - in
     - active low
     - asserts at any time, released in step with clk, starts calibration
   * - thr5 to thr0
     - digital
     - in
     - 0 to 63
     - thr_offset, amplitude threshold above the baseline in 1 mV codes
   * - hit_n
     - digital
     - out
     - 20 fF load
     - hit, active low, one pulse per charge above threshold
   * - cal_done
     - digital
     - out
     - 20 fF load
     - calibration passed, hits enabled

3. Operating conditions
-----------------------

The channel is specified over the conditions below. The five sign-off
corners combine them (tt 1.8 V 27 C; ss 1.62 V 85 C and -20 C with high
resistance and capacitance; ff 1.98 V -20 C and ff 1.62 V 85 C with low
resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supplies vdd, vdd_csa, dvdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
     - each fed through 0.5 ohm in every bench
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - ibias
     -
     - 10 uA
     -
     - from a source of at least 10 Mohm
   * - Clock
     -
     - 50 MHz
     -
     - calibration timing scales with the period
   * - Detector capacitance
     - 0
     - 30 pF
     - 30 pF
     - the CSA is stable with no detector (62.9 degrees or more, section 5)
   * - Disturbance between vdd_csa and vss, shaping band
     -
     -
     - 20 uV
     - 100 uV acts as 0.68 MIP of input charge (section 10)
   * - Mean signal current into in
     -
     -
     - 22 nA
     - 1.4 MHz of 1.46 MIP on average is 7.9 nA

4. Calibration sequence
-----------------------

After rst_n is released the sequencer lets the front end settle, then
searches both DACs together from the most significant bit. For each bit it
sets the bit, waits for the strings to settle, and keeps the bit if a
majority of N synchronised comparator samples reads the signal above the
threshold. The amplitude code then gets thr_offset added, and the
zero-cross code moves one LSB toward the comparator's resting side. A
search that ends at either end of a DAC, or an amplitude code that
saturates at 255, leaves cal_done low, and the hit gate then never fires.
The steps and their length at 50 MHz are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - Time
     - Action
   * - settle
     - 16384
     - 327.68 us
     - codes at mid-scale; twice the slowest CSA power-up (166.2 us, ff_hot)
   * - search
     - 8 x (8 + N)
     - 164.96 us at N = 1023
     - one bit of each DAC per round, MSB first
   * - apply
     - 1
     - 20 ns
     - amplitude code plus thr_offset, zero-cross code minus one
   * - done
     -
     -
     - cal_done high, codes held until rst_n falls

The thresholds of section 5 hold at the temperature and supply at which
the codes were found, so rst_n must be pulsed to calibrate again after
either has moved.

The whole calibration takes 24,633 cycles (492.7 us) at N = 1023, which the
Icarus reset test counts. Transistor transients in ngspice are noiseless,
so the channel benches run the same RTL with N = 7 and a 32-cycle settle
step. The calibration record on the model (section 7) gives the code error
that noise leaves at N = 1023.

5. Electrical characteristics
-----------------------------

The table below gives each row of the specification over the five
corners. Transistor figures with the extracted core come from the
``signoff run`` that CI made on a clean clone of commit 32c637e, with the
differentiator and both comparators extracted and the other blocks on
their schematics. Schematic figures come from ``make schematic`` at
commit 32c637e. No circuit has changed since that commit. Min and max are
over the five corners, and typ is tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Time walk
     - 0.5 to 3 MIP, after calibration
     - 0.341
     - 0.364
     - 0.595 ns
     - at most 1.5 ns
     - extracted
   * - Time walk
     - 0.5 to 3 MIP, after calibration
     - 0.246
     - 0.246
     - 0.527 ns
     - at most 1.5 ns
     - schematic
   * - ENC
     - 30 pF, .noise at the shaper
     - 1074
     - 1335
     - 1694 e
     - at most 1800 e
     - extracted
   * - Jitter
     - 0.5 MIP, .noise over the crossing slope
     - 1.75
     - 2.46
     - 3.52 ns
     - at most 8 ns
     - extracted
   * - Pulse width
     - 1 MIP above the 0.3 MIP threshold
     - 33.6
     - 44.7
     - 59.0 ns
     - at most 100 ns
     - extracted
   * - Amplitude threshold
     - thr_offset 24, after calibration
     - 0.262
     - 0.286
     - 0.311 MIP
     - 0.2 to 0.4 MIP
     - extracted
   * - Amplitude threshold, 8 mismatch samples
     - tt, thr_offset 24
     - 0.285
     -
     - 0.286 MIP
     - 0.2 to 0.4 MIP
     - extracted
   * - Shaper linearity
     - 2 to 15.4 fC, tt
     -
     - 1.86
     -
     - at most 3 %
     - extracted
   * - Power
     - all supplies, at rest after calibration, tt
     -
     - 5.10
     -
     - at most 5.5 mW
     - extracted
   * - Amplitude DAC span beyond the trip point
     - each side
     - 50.8
     - 57.0
     - 59.6 mV
     - at least 25 mV
     - extracted
   * - Zero-cross DAC span beyond the trip point
     - each side
     - 51.2
     - 60.5
     - 67.3 mV
     - at least 25 mV
     - extracted
   * - Amplitude comparator and follower offset
     - 30 samples, tt, 3 sigma
     - -12.6
     -
     - 11.8 mV
     - within 25 mV
     - extracted
   * - Zero-cross comparator and follower offset
     - 30 samples, tt, 3 sigma
     - -10.6
     -
     - 11.8 mV
     - within 25 mV
     - extracted
   * - CSA phase margin
     - 30 pF detector
     - 87.1
     - 89.2
     - 100.6 deg
     - at least 60 deg
     - extracted
   * - Worst loop phase margin
     - every feedback loop
     - 67.5
     - 70.0
     - 70.8 deg
     - at least 60 deg
     - extracted
   * - CSA phase margin, no detector
     - 0 pF
     - 62.9
     - 63.9
     - 75.2 deg
     - at least 45 deg
     - extracted

The stretch goal for walk (0.6 ns) is met at every corner, with 5 ps to
spare at ss_cold. The ENC stretch goal (1300 e) is missed at tt, ss_hot
and ff_hot. Every corner of the same run fires once for each charge of the
train with no hit error, and the zero-cross path shows no edge at rest.

6. Main curves
--------------

The figures below are drawn by ``doc/plot_datasheet.py`` from the model
record run of section 7 (``make model_records``, then
``PYTHONPATH=. python3 doc/plot_datasheet.py build/signoff/model_record/spec
build/model_records``) and by ``doc/plot_layout.py``.

Hit time against charge, relative to the 1 MIP hit, at every corner. The
circles are the transistor channel train with the extracted core, which the
model bench runs beside the model, and the crosses are the model.

.. image:: hit_time.png

Shaper and differentiator pulses at 0.5, 1 and 3 MIP, tt, from the model
bench's front-end run.

.. image:: pulses.png

The s-curve of the model at tt with its complementary error function fit.

.. image:: scurve.png

Amplitude threshold against thr_offset, from the model's calibration at
each corner without noise.

.. image:: threshold.png

The drawn differentiator and comparator.

.. image:: layout_differentiator.png

.. image:: layout_comparator.png

7. Real-number model
--------------------

The model (``model/channel_model.sv``) is SystemVerilog with real
numbers, for the chip's simulations. It runs the product sequencer
(``rtl/calibration.sv``, N = 1023) unchanged, in Verilator, on a fixed
time step (0.1 ns in the model bench, 0.5 ns in the long records). Each
charge enters at its own arrival time, exactly, through four equal real
poles whose last stage peaks at the peaking time, so the shaper output is
q G (t/tau)^3/6 exp(-t/tau) scaled to the peak gain G, with tau the peaking
time over three. A cubic compression term, a slow pole-zero residue tail
and the baseline complete the front end. The differentiator is a CR of
time constant tau_d with gain -A, followed by its amplifier pole. Each
discriminator compares its input with the DAC voltage of its code plus the
trip offset, and places each output edge at the interpolated crossing plus
a delay read from its delay-against-slope table. The hit gate keeps the
circuit's arming window, held state, long zero-cross clear and calibration
hold-off. Noise enters as white parallel and series noise at the CSA and
white noise at the differentiator's amplifier, fitted to the .noise spectra
at the shaper and the differentiator.

One command bench, ``model`` (``model/bench.py``), makes the parameters at
the corner being run. It simulates the blocks through the corner's models
and cells (the differentiator and both comparators extracted), writes the
parameters into its run folder, runs the transistor channel train, then
runs the model on the same measured charges. The table below lists the
parameters at tt and the bench that gives each (``make model_records`` at
commit ebe1a94).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - Block bench
   * - Peak gain
     - 82.9 mV/MIP
     - ``benches/model/frontend.sp``, 0.5 to 3 MIP pulses
   * - Peaking time
     - 24.4 ns
     - same, fit of the 1 MIP pulse (1.8 % rms of the peak)
   * - Compression
     - 0 (fitted from 0 up)
     - same, zero-crossing times at 0.5, 2 and 3 MIP
   * - Pole-zero residue
     - 0.05 % of the charge, 526 ns
     - same, tail from 150 ns
   * - Differentiator gain and time constants
     - 9.44, 3.96 ns and 3.96 ns
     - same, fit to the differentiator pulse
   * - Baselines
     - shaper 0.997 V, differentiator 1.003 V
     - same, against the references of ``benches/model/dac.sp``
   * - Amplitude DAC
     - 0.940 V at code 0, 1.000 mV LSB
     - ``benches/model/dac.sp``
   * - Zero-cross DAC
     - 0.936 V at code 0, 0.500 mV LSB
     - same
   * - Discriminator trip offset
     - -0.05 mV
     - ``benches/model/discriminator.sp``
   * - Discriminator delay
     - 2.35 ns at 2 mV/ns to 1.87 ns at 64 mV/ns, rising
     - same, six ramps each way
   * - Hit gate
     - 0.71 ns from zc to hit_n, arming window 5.78 ns, zclong 11.1 ns, hold-off 32.6 ns
     - ``benches/model/hitgate.sp``
   * - Noise at the shaper and differentiator
     - 0.98 and 1.01 of the .noise rms
     - ``benches/model/frontend.sp``, .noise

The table below compares the model with the transistors on the hit time of
0.5 to 3 MIP, each relative to its own 1 MIP hit (model.error_ns). The
specification holds it at tt, and CI runs it there. The other corners come
from the same record run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Walk, transistors (ns)
     - Walk, model (ns)
     - Largest hit-time error (ns)
   * - tt
     - 0.364
     - 0.149
     - 0.116 (limit 0.5)
   * - ss_hot
     - 0.538
     - 0.345
     - 0.141
   * - ss_cold
     - 0.595
     - 0.430
     - 0.136
   * - ff_cold
     - 0.341
     - 0.096
     - 0.162
   * - ff_hot
     - 0.439
     - 0.092
     - 0.204

At the ten crossings of the operating range (``make model_crossings`` at
commit 1b121fa) the largest hit-time error is 0.040 to 0.336 ns, worst at
fs_hot.

The model's walk is short of the transistors' by 0.15 to 0.35 ns, mostly at
2 and 3 MIP, whose zero crossing comes earlier in the channel train than
in the front-end bench (Design failures, note 6.2). The model is therefore
a fair guide to hit times within about 0.3 ns, and a walk budget must take
the transistor figures of section 5.

The long records on the model (``make model_records`` at commit ebe1a94,
document Long records, table Channel model at every corner) give the
results below.

* The s-curve scan (400 pulses at each charge from 0.10 to 0.50 MIP,
  thr_offset 24) fits thresholds of 0.250 (ff_hot) to 0.282 MIP (tt) and
  noise of 1032 to 1596 e, within 6 % of the ENC from .noise at the same
  corner (1037 to 1660 e).
* Calibration over 200 noise seeds at N = 1023 leaves the zero-cross code
  0.66 to 0.98 LSB rms off the noise-free code (0.30 to 0.54 mV, at most
  2 LSB) and the amplitude code at most 1 LSB off. The walk that this
  leaves is 0.086 to 0.420 ns on average and 0.509 ns at most (ss_cold),
  against 0.090 to 0.433 ns without noise. No calibration failed.
* At full rate (Poisson arrivals at 1.4 MHz of a Landau-like spectrum,
  102,571 hits at tt and 101,724 at ss_cold) 95.9 % (tt) and 95.1 %
  (ss_cold) of charges give exactly one hit of their own, and every charge
  with no other within 1 us does. Pairs are resolved (90 %) from 30 ns
  (tt) and 40 ns (ss_cold). The baseline at arrival moves by 0.097 mV
  (0.0012 MIP) at tt.
* The model's shaper is linear to 0.012 % from 0.25 to 4.5 MIP, because
  its compression fits to zero. The transistor linearity is 1.86 % at tt
  (section 5), and the model carries none of it. The Rf operating margin
  at high mean current (22 nA) is a transistor figure of the linearity
  bench, not of the model.

8. Calibration logic
--------------------

The sequencer is synthesisable SystemVerilog. Its own bench, ``logic``
(``logic/run.sh``), builds a self-checking bench around the model
(``logic/logic_tb.sv``) with the parameters of the model bench at tt
(``logic/model_tt.params``, made by ``make logic_params``). Its 19 cases
set known baselines, trips at codes 0 and 255 of each DAC, random codes
and offsets, thr_offset 0 and 63 with and without saturation, a reset in
the middle of the search, and noisy comparator outputs at N = 1023, and it
checks the codes, cal_done and the hit of a 1 MIP charge after each. The
same bench then runs the Icarus reset test (``logic/reset_tb.sv``), which
checks every output bit of four sequencers on both clock edges from
power-up with unknown inputs, through a whole calibration, a reset at DONE
and a reset in mid-search. The flow bench (``flow/run.sh``) takes the
sequencer with its product parameters through the kit's stock OpenROAD
flow on sky130hd at 50 MHz, with both corners repaired, and times the
routed block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5 % derate. The table below gives the figures of
the CI run of commit 34401c8, the same as ``signoff sim`` of both benches
at commit 9981df3.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Logic bench failures (19 cases)
     - 0
     - 0
   * - Unknown output bits after reset (138,683 clocked checks)
     - 0
     - 0
   * - Routing, antenna and electrical violations
     - 0
     - 0
   * - Worst setup slack, both corners
     - 1.378 ns
     - at least 0
   * - Worst hold slack, both corners
     - 0.160 ns
     - at least 0
   * - Cells
     - 589, of which 68 flip-flops
     -

rst_n reaches the sequencer's registers directly, so its release must come
in step with clk, and the flow times recovery and removal against it. The
comparator outputs enter through two-flop synchronisers.

9. Mismatch and crossings
-------------------------

The document Long records gives the full tables. At commit 32c637e, 8
fixed-seed mismatch samples of the whole channel at tt fire with no hit
error and 0.321 to 0.425 ns of walk. Ten crossings of the operating range
(ss and ff with the opposite passives, tt at 1.62 V and 1.98 V, ss cold at
1.98 V, ff hot at 1.98 V, sf cold and fs hot) give 0.044 to 0.830 ns of
walk, no hit error, and an ENC of 1045 to 1788 e. CI also runs the
crossings that were closest to a limit (signoff/crossings.toml).

10. Known limits
----------------

Every row still unmet is listed in ``signoff/pending`` with its reason.
None has three recorded attempts, so none is marked out of reach.

* A step between vdd_csa and vss in the shaping band is input charge
  through the 30 pF strip. 100 uV on vss gave 0.68 to 0.69 MIP and one hit
  at tt (``make noise_supply`` at commit 32c637e); 20 uV gives at most
  0.139 MIP and no hit, which sets the operating condition of section 3.
* Walk per residual zero-cross LSB (design review R1, 0.1 ns) is
  0.128 ns at ss_cold_1v98 and 0.116 ns at ff_hot_highrc, two crossings
  of the operating range (``make crossings`` at commit 32c637e), and 0.057
  to 0.099 ns at the sign-off corners (zclsb bench at commit aa37e53).
* One of 30 mismatch samples at tt has 10.67 mV across the pole-zero
  device, over the 10 mV of design review R2 (``make mismatch`` at commit
  32c637e).
* At the crossing sf, 1.62 V, -20 C with high passives the Rf gate copy
  leaves saturation and Rf sits about 15 % off its bias. These figures
  stand in ``signoff/pending`` from an earlier session, and the run that
  made them is not recorded; the crossings record at commit 32c637e meets
  every row at sf_cold.
* The channel benches calibrate with N = 7 because ngspice transients are
  noiseless. The product uses N = 1023, whose noise figures come from the
  model (section 7).
* The model's walk is short of the transistors' (section 7), and its
  shaper carries no large-signal nonlinearity and no Rf margin.
* The threshold near 0.4 MIP moved from 0.387 to 0.412 MIP at tt between
  two record runs that differ only in the hit gate, and the cause has not
  been looked into (Long records, section 3).
