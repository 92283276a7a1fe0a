Long records
============

The records below are too long for CI. Each is a sign-off configuration
under ``records/`` that ``make NAME`` runs, and its table in this folder is
written by ``records/table.py`` from that run, misses included. The
differentiator and both comparators are simulated from their extracted
layouts in every record except the schematic one. The first runs were made
at commit aa37e53, whose circuits are those of commit 780f912. The hit gate
changed at commit 32c637e (Design failures, note 2.12), and each record was
started again there. Every table in this folder but the model's comes from
a run started at commit 32c637e, and the figures named at aa37e53 come from
the first runs. The model record was run at commit ebe1a94, whose circuits
are those of commit 32c637e.

1. Crossings of the operating range
-----------------------------------

``make crossings`` runs each block's shortest bench and the channel train
at ten corners that cross the process, supply, temperature and passive
ranges (ss and ff with the opposite res/cap, tt at 1.62 V and 1.98 V, ss
cold at 1.98 V, ff hot at 1.98 V, sf cold and fs hot). The table below
gives the main figures of the run at commit 32c637e, and the table
Crossings of the operating range has every figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst crossing
     - Range over the ten
   * - Time walk (ns)
     - at most 1.5
     - ss_cold_lowrc
     - 0.044 to 0.830
   * - Hit errors
     - 0
     - every crossing
     - 0
   * - ENC (e)
     - at most 1800
     - fs_hot
     - 1045 to 1788
   * - Jitter at 0.5 MIP (ns)
     - at most 8
     - ff_hot_highrc
     - 1.67 to 3.78
   * - Pulse width at 1 MIP (ns)
     - at most 100
     - ff_hot_highrc
     - 36.2 to 61.1
   * - Worst loop phase margin (deg)
     - at least 60
     - ss_hot_lowrc
     - 64.5 to 72.8
   * - CSA margin, no detector (deg)
     - at least 45
     - ss_cold_1v98
     - 57.9 to 82.0
   * - Walk per zero-cross LSB (ns)
     - at most 0.1
     - ss_cold_1v98
     - 0.051 to 0.128, missed at two
   * - Power (mW)
     - 5.5 at tt only
     - ff_hot_1v98
     - 4.26 to 5.89

The walk per zero-cross LSB is the timing budget of one residual LSB after
calibration (design review R1). It is 0.128 ns at ss_cold_1v98 and
0.116 ns at ff_hot_highrc, and at the five sign-off corners 0.057 to
0.099 ns (``signoff sim signoff/zerocross.toml zclsb`` at each corner, at
commit aa37e53). At commit aa37e53 the crossings gave 0.102 to 0.116 ns at
three crossings, so the figure moves by about 0.03 ns between runs that
differ only in the hit gate. The slope of a 0.5 MIP pulse at the
differentiator output is lowest where the peaking time is longest, and the
differentiator's gain of 5 leaves too little slope there. The gain was
lowered from 8 so that 3 and 4 MIP do not clamp its first lobe. The time
walk at those two crossings is 0.194 and 0.222 ns, so one residual LSB
adds at most 0.13 ns to it. The miss is listed in ``signoff/pending``.
The ENC at fs_hot (1788 e) meets its limit with 0.7 % to spare, and
signoff/crossings.toml holds it in CI. Power above 5.5 mW at 1.98 V is printed for information,
because the specification holds power at the typical corner.

2. Mismatch of the whole channel
--------------------------------

``make mismatch`` runs the channel train on 8 fixed-seed mismatch samples
at tt and the stability bench's operating point on 30. At commit 32c637e
every sample fires with no hit error, the walk is 0.321 to 0.425 ns, power
4.88 to 5.29 mW and the worst loop phase margin 68.5 to 72.8 degrees
(table Mismatch of the whole channel).

Calibration takes up the comparator and follower offsets, so matching sets
a figure in four places. The table below gives each, over 30 samples.

.. list-table::
   :header-rows: 1

   * - Matched pair
     - Figure it sets
     - Range
     - Margin
   * - Rf against Rpz, and the shaper's input pair
     - drop across the pole-zero device
     - 0.08 to 10.67 mV
     - 10 mV keeps Rpz at Rf's terminal voltages (design review R2), missed
       by one sample
   * - CSA input branch against its replica
     - CSA output against vcm_sh
     - -4.17 to 0.14 mV
     - within 10 mV
   * - Baseline mirror and servo
     - shaper baseline against vref_sh
     - -30.7 to 16.2 mV
     - -35 mV would leave the amplitude DAC under 25 mV below its trip
       point
   * - Follower pairs and comparator inputs
     - offset at each comparator, before calibration
     - 3 sigma -12.6 to 11.8 mV (amplitude), -10.6 to 11.8 mV (zero-cross)
     - each DAC spans at least 50.8 mV beyond its trip point

The offsets come from the CI run of commit 32c637e (offsets bench, 30
samples), and the threshold over 8 samples from the same run is 0.285 to
0.286 MIP. The two benches draw their mismatch from the same seeds but over
different netlists, so the channel train has not been run on the sample
with 10.67 mV across the pole-zero device. That sample is listed in
``signoff/pending``.

3. Threshold near 0.4 MIP
-------------------------

``make threshold04`` sets thr_offset for about 0.4 MIP (33 at tt, 31 at
ss_hot) and runs the channel train and the threshold bench (table Threshold
near 0.4 MIP, commit 32c637e). The threshold is 0.412 MIP at tt and
0.387 MIP at ss_hot, every charge fires with no hit error, and the walk is
0.541 ns (tt) and 0.654 ns (ss_hot). The amplitude comparator stays high
20.4 ns (tt) and 28.5 ns (ss_hot) after the zero-cross fires at 0.5 MIP,
against the 3 ns that design review R9 asks for. At commit aa37e53 the
same run gave 0.387 MIP at tt. The calibrated amplitude code at tt moved
by two LSBs between the two runs, while the threshold bench of CI at
thr_offset 24 gave 0.286 MIP at both commits. The cause has not been
looked into.

4. Every row on the schematic
-----------------------------

``make schematic`` runs every row of the specification at the five
sign-off corners with every cell from its schematic, for the schematic
table of the results. At commit 32c637e every built row is met. The walk
is 0.246 to 0.527 ns and the ENC 1074 to 1695 e. The six rows of the model, the logic
bench and the logic flow had no bench at that commit and fail in this
record (table Every row on the schematic).

5. Seeded noise, supply steps and the supply ramp
-------------------------------------------------

``make noise_supply`` runs three benches. The seeded-noise bench adds a
white Gaussian staircase in series with the strip's return, sized from
.noise so that neither the shaper nor the differentiator gets less rms
than .noise gives (4.5 mV and 13.6 mV at tt). At commit 32c637e it gave no
zero-cross edge and no hit in 4 us at rest, and exactly one hit edge for
each of 60 pulses of 0.5 MIP, at tt and at ss_hot. At commit aa37e53 one
ss_hot pulse gave two hit edges, which led to the hit-gate change (Design
failures, note 2.12).

The supply-step bench steps each supply by 100 uV both ways (vdd_csa and
vss also by 20 uV) at tt and ss_hot. At commit 32c637e, vdd, dvdd and dvss
moved the shaper by at most 0.0013 MIP and gave no hit. A vss step of
100 uV gave 0.68 to 0.69 MIP and one hit at tt, because the strip returns
to vss while the input transistor's source is on vdd_csa, so the step is
input charge through 30 pF. The pin table limits disturbances between
vdd_csa and vss to 20 uV in the shaping band, where the record gives at
most 0.139 MIP and no hit. The 100 uV vss rows are listed in
``signoff/pending``.

The supply-ramp bench ramps every supply in 10 us with the strip at 0 V
and times the CSA output to within 1 mV of its DC. At commit 32c637e this
took 86.7 us (ss_hot) to 166.2 us (ff_hot), within the sequencer's settle
step of 327.68 us.

6. Channel model
----------------

``make model_records`` runs the model bench at the five corners, which
simulates the blocks, fits the model's parameters and compares the model
with the transistor channel train, and then runs four long records on the
model with each corner's parameters: an s-curve scan with its
complementary error function fit, 200 noisy calibrations at N = 1023, the
linearity of the shaper, and a full-rate run of over 10^5 hits at tt and
ss_cold (table Channel model at every corner, commit ebe1a94). The model's
hit time agrees with the transistors within 0.116 (tt) to 0.204 ns
(ff_hot). The s-curve noise lies within 6 % of the ENC from .noise. The
datasheet, section 7, summarises the other records.

7. Channel model at the crossings
---------------------------------

``make model_crossings`` runs the model bench at the ten crossings of
section 1 (table Channel model at the crossings, commit 1b121fa). The
model's hit time agrees with the transistors within 0.040 (ss_cold_1v98)
to 0.336 ns (fs_hot), against the 0.5 ns that the specification asks at
typical. The transistor walk in the same run is 0.044 to 0.830 ns, as in
the crossings record, and the model's walk is 0.047 to 0.454 ns, short of
it at every crossing but ff_cold_highrc (Design failures, note 6.2).
