Design review
=============

The plan of the channel was reviewed before any circuit existed, a second
reading of the plan added four cases, and a review of the first cut added
R12 to R18. Each finding below gives its failing case, severity, the fix
taken and the test or run that covers it.

1. First review
---------------

The table lists the findings of the first review (R1 to R11).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Zero-cross DAC on the passive CR output, where 0.5 MIP crosses at
       about 0.5 mV/ns, so one LSB cost 0.8 to 1.2 ns of walk
     - blocking
     - The differentiator is a MIM capacitor into a feedback amplifier
       (gain 5), and the zero-cross DAC is compared after it, at more than
       5 mV/ns
     - ``channel`` bench walk_ns at every corner, the ``noise`` bench
       slope at the crossing, and the ``zclsb`` bench (``make sim
       BENCH=zclsb``, outside CI because no row reads it), which searches
       the zero-cross code with op runs and prints the walk per LSB
       (lsb_walk_ns). It gives 0.057 to 0.099 ns at the five corners
       (commit aa37e53) and up to 0.128 ns at the crossings (commit
       32c637e, Long records, section 1), and the crossing miss is listed
       in pending
   * - R2
     - Pole-zero path carrying the CSA output DC into the shaper, which
       pulled the baseline out of the amplitude window
     - blocking
     - The shaper's virtual ground is vcm_sh, a replica of the CSA output
       DC, so Rpz works at Rf's terminal voltages, and a current tracking
       Rsh sets the baseline at vref_sh
     - ``stability`` bench operating point (pz_vds_mv, csa_vcm_mv,
       baseline_mv) at every corner, ``threshold`` bench amp_span_mv and
       threshold_mip at every corner, and the ``channel`` train, whose
       3 MIP charge is followed by 0.5 MIP
   * - R3
     - Memoryless NAND giving two or more hit edges on most noisy
       0.5 MIP pulses
     - serious
     - The hit gate holds the zero-cross state, set by a zero-cross rising
       edge while the delayed amplitude output is high
     - ``channel`` bench hit_errors in CI, and the seeded-noise record
       (``make noise_supply``), which gave exactly one hit edge for each of
       60 pulses of 0.5 MIP at tt and ss_hot at commit 32c637e (Long
       records, section 5)
   * - R4
     - A 7-sample majority leaves the zero-cross code about 9 mV off in
       silicon
     - serious
     - The sample count is a parameter, 1023 in the product and 7 in the
       noiseless benches
     - The model's calibration record (``make model_records`` at commit
       ebe1a94): 200 noise seeds per corner at N = 1023 leave the
       zero-cross code 0.66 to 0.98 LSB rms (0.30 to 0.54 mV) and at most
       2 LSB off, and the walk at most 0.509 ns. The ``logic`` bench in CI
       calibrates twice with noisy comparator outputs at N = 1023
   * - R5
     - A subthreshold Rf returns too little current at 1.4 MHz, and the
       CSA drifts to its floor
     - serious
     - Rf is a pfet_01v8_lvt pair biased by a replica at about 40 nA, in
       moderate inversion
     - ``linearity`` bench with 11 and 22 nA into the input (rf_shift_mv,
       rf_nonlinearity_pct). The model's full-rate record (``make
       model_records`` at commit ebe1a94, over 10^5 hits at 1.4 MHz at tt
       and ss_cold) finds every charge with no other within 1 us and moves
       the baseline by at most 0.0012 MIP. The model has no Rf, so the Rf
       margin rests on the linearity bench
   * - R6
     - Input pfet on vdd while the strip returns to vss, and comparators
       switching supply current through the shared feed
     - serious
     - The input branch has its own pin vdd_csa, comparators run
       differential stages with tail currents, and every bench feeds its
       supplies through 0.5 ohm
     - ``channel`` bench hit_errors with 0.5 ohm feeds, and the supply-step
       record (``make noise_supply``). A 100 uV vss step still gives
       0.68 MIP and is listed in pending (Long records, section 5)
   * - R7
     - Jitter and ENC over budget with a 5 ns CR and a 1 mA input
     - serious
     - CR time constant 6.3 ns, input branch near 1.8 mA
     - ``noise`` bench enc_e and jitter_ns at every corner
   * - R8
     - Width and threshold read at hit_n come out short and high
     - minor
     - Both are read at the amplitude comparator output
     - ``channel`` bench prints width_ns (amplitude output) and
       width_hit_ns (hit_n) side by side, and ``threshold`` reads the
       amplitude output
   * - R9
     - With a 0.4 MIP threshold the 0.5 MIP amplitude pulse ends a few ns
       after the crossing
     - minor
     - Crossing budgeted at 1.45 peaking times, and the amplitude output
       must outlast the crossing by 3 ns
     - ``make threshold04``, the channel train and threshold bench at tt
       and ss_hot with thr_offset for 0.4 MIP (Long records, section 3)
   * - R10
     - One keep rule for both DACs ran the zero-cross search to an end,
       and the apply step saturated silently
     - minor
     - A keep rule for each DAC, and a search or apply that ends at a DAC
       end leaves cal_done low
     - ``threshold`` bench zc_span_mv at every corner, and the ``logic``
       bench in CI, whose cases trip each DAC at codes 0 and 255 and
       saturate the amplitude code with thr_offset 63
   * - R11
     - A 0.5 mV LSB at 10 uA needs 50 ohm units, below one res_high_po
       head resistance
     - minor
     - Both strings use 214 ohm units, the zero-cross string at 2.33 uA
     - ``threshold`` bench prints amp_lsb_mv and zc_lsb_mv at every
       corner

2. Second review
----------------

The second reading found four cases. The table gives the status of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Calibration starts before the 30 pF strip has charged through Rf,
       which can leave a wrong code with cal_done high and hit_n stuck low
     - serious
     - The settle step is the parameter SETTLE_CYCLES, 16384 cycles
       (327.68 us at 50 MHz) in the product. The first value, 4096 cycles
       (81.92 us), was shorter than the CSA's power-up at every corner
     - The supply-ramp record (noise_supply, supply_ramp, strip at 0 V
       while every supply ramps in 10 us) read 86.7 us (ss_hot) to
       166.2 us (ff_hot) at the five corners, within 327.68 us. The
       channel bench counts hit_n held low while idle as hit errors
   * - 2
     - The held zero-cross state swallows a second pulse arriving 45 ns
       after the first
     - serious
     - The hit gate also clears the held state when the zero-cross output
       stays low for about 11 ns while the amplitude output is high. The
       first value, about 3 ns, let noise at the end of a 0.5 MIP pulse
       set a second hit
     - ``channel`` bench ends with a 1 MIP pair 45 ns apart, and each
       step must make exactly one hit. The pair gives two hits at all
       five corners, and the seeded-noise record counts hit edges per
       0.5 MIP pulse
   * - 3
     - Time walk is read on the schematic, while the specification binds
       it with the extracted core
     - serious
     - The differentiator and the comparator are drawn, and the channel,
       threshold and offsets benches simulate them extracted
     - ``signoff/zerocross.toml`` in CI, whose time_walk row is read with
       the extracted cells at every corner
   * - 4
     - A 100 uV fall on vdd_csa injects 3 fC through the 30 pF strip and
       looks like a 0.78 MIP hit
     - serious
     - The pin table limits vdd_csa disturbances in the shaping band to
       20 uV
     - The supply-step record (``make noise_supply``) steps each supply
       both ways. The 100 uV vss rows miss and are listed in pending

3. Review of the first cut
--------------------------

The first cut was reviewed after it landed, by simulations of the landed
cells at one corner each. The table lists the findings and what now covers
them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - At ff, 1.62 V, 85 C with low passives the CSA load pair had
       0.277 V, the loop crossing fell to 7 MHz, the charge gain to
       50.8 mV/MIP and ENC rose to 2194 e, and the shaper's baseline copy
       sat in triode
     - serious
     - The load is one long pfet (480/8 um at 30 uA) and the fold booster
       is gone, the baseline copy drops 70 mV instead of 0.2 V, and the
       replica's load and sink carry 3 uA more than their share so that
       vcm_sh still sources the baseline copy when the headroom is least
     - The locked corner ff_hot in every row; ``stability`` prints
       csa_ugf_hz, csa_gain_mv_per_mip and csa_vcm_mv at every corner
   * - R13
     - With slow transistors and low passives (ss, 1.62 V, 85 C) ENC was
       2134 e, and at -20 C walk was 1.45 ns
     - serious
     - Shaping time constants 30 % longer than the first cut, and the
       folded-branch sink's gate AC-coupled to the input so that its
       current adds to the input gain
     - ``make crossings`` at ten crossings (Long records, section 1), and
       the crossings of ``signoff/crossings.toml`` in CI
   * - R14
     - The CSA's booster loop had 24 degrees, and worst_pm_deg left out
       the replica and baseline servo loops
     - serious
     - Booster removed. Every loop breaks at a pin pair that the channel
       ties (fb, vcm_fb, servo_fb, vb_rf_fb) and the stability bench opens
       each one, the strip's ground return too
     - ``stability`` at every corner: worst_pm_deg over the CSA, replica,
       shaper, servo, differentiator and Rf gate loops, and
       csa_overshoot_pct from a 1 MIP step
   * - R15
     - The threshold was referred to the input without the fit's
       intercept, so a 0.413 MIP threshold read 0.395 MIP
     - serious
     - The trip is read on the fitted line, intercept included
     - Measurement tests with a -1 mV and a +1 mV intercept and the trip
       midway between rungs
   * - R16
     - The zero-cross comparator rested in its linear range and toggled
       on noise, and with the strip on the channel's own ground the front
       end oscillated at rest
     - serious
     - The zero-cross comparator's switching stage runs only while the
       amplitude comparator is high or calibration runs; switching stages
       sit on dvdd and dvss; comparator vdd current no longer follows its
       state; every bench returns the strip to the channel's vss
     - ``channel`` rows rest_differentiator and rest_zero_cross_edges at
       every corner, and the seeded-noise record (``make noise_supply``,
       Long records, section 5)
   * - R17
     - With no detector the CSA loop had -52 degrees and the channel
       oscillated
     - serious
     - Without the booster, a small sink and a narrow input cascode keep
       the fold pole above the no-detector crossing
     - Row csa_no_detector_margin (at least 45 degrees, every corner)
   * - R18
     - CI took 34 minutes and 241 CPU-minutes, most of it in 30 offset
       samples of fine DC sweeps
     - minor
     - Offsets found by bisection of op runs (about 1.4 s a sample); the
       whole-channel benches measure the test capacitor inside their one
       run and stop the clock after calibration
     - CI wall time and CPU time in the README, measured on a clean clone
