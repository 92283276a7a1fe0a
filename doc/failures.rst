Design failures
===============

Each entry names a failure met while the channel was designed, its cause
and the fix. Figures come from the block testbenches under
``benches/blocks`` unless another run is named.

1. Front end
------------

1.1 Feedback resistor without headroom
    A long pfet_01v8 Rf needs about 1.1 V of source-gate voltage at 45 nA,
    so its gate would sit below ground, and an nfet with its body on vss
    needs a gate above vdd. A first cut used nfet_01v8_lvt with its body on
    the output, which needs a deep n-well. Fix: Rf and Rpz are
    pfet_01v8_lvt in their own n-well, tied to the higher terminal, with the
    gate from a replica in the bias block.

1.2 CSA operating point too low at ss_cold
    With a regular-Vt input the CSA output and vcm_sh fell to 0.77 V at
    ss_cold, which left no room for the Rf gate. Fix: the input transistor
    is pfet_01v8_lvt (4 x 1000/0.5 um), which lifts vcm_sh to 1.01 V at
    ss_cold. This is the kit's low-threshold variant of the 1.8 V pfet.

1.3 pfet_01v8 mirrors starved
    The regular pfet needs about 1.25 V of source-gate voltage at 10 uA
    (4.2/1 um), so shaper mirrors left the input pair in triode. Fix: the
    front-end pmos are pfet_01v8_lvt.

1.4 Shaper oscillation at 4 MHz
    The first baseline scheme used two servos, one feeding a current source
    and one a sink joined only by a resistor copy, so their common level was
    undefined and the loop rang at 0.7 V peak to peak. Fix: the copy of Rsh
    hangs from the low-impedance vcm_sh and a single servo sets its far end.

1.5 Slow CSA
    An uncascoded load in 0.4 V of headroom gave an open-loop gain near 660
    and a loop crossing at 8 MHz, so the CSA rose in about 20 ns and
    delivered two thirds of Q/Cf (39 mV/MIP at the shaper against 80).
    Fix: a cascoded load, a regulated nfet cascode on the fold node, a
    smaller Rf unit and Cpz, and low-impedance bias gates. The stability
    bench now gives a CSA loop crossing at 52 MHz at tt.

1.6 Kit bin limit
    A 2000 um input pfet gave "could not find a valid modelname", because
    the bins stop at 1010 um of total width. Fix: repeated 1000 um
    instances.

1.7 Folded-branch sink noise
    The 1.5 mA sink, a bare nfet at 0.45 V overdrive, made as much noise as
    the input pair and ENC was 1954 e at tt (noise bench). Fix: 227 ohm of
    poly under the sink and a cascode above the input pair, which bring ENC
    to 1643 e at tt.

1.8 Fold booster ringing
    The regulated cascode's booster loop had 24 degrees of margin at tt,
    and a 1 MIP step crept from 15.8 mV at 8 ns to 17.9 mV at 40 ns. With
    no detector the main loop then crossed above the fold pole. Fix: the
    booster is removed, and a short weak-inversion cascode with an RC
    filtered gate and a smaller sink keep the fold pole above the
    no-detector crossing.

1.9 Cascoded load in triode at ff_hot
    At ff, 1.62 V, 85 C only 0.277 V remains above the output DC, both
    load devices went into triode, the cascode's channel capacitance landed
    on the output (147 fF against 16 fF at tt) and the loop crossed at 6 to
    10 MHz. Fix: one long load pfet (480/8 um) at 30 uA.

1.10 Signal current lost at the input cascode
    The input pair's output conductance took about 15 % of the signal
    current. Fix: the input pair's Vsd is raised to about 0.5 V.

1.11 Baseline copy in triode
    At ff_hot the shaper's baseline copy sat in triode under its 0.2 V of
    poly and the baseline rose 93 mV. Fix: 70 mV of poly and 8/4 um
    devices.

1.12 Front-end loops swamped by the comparators
    With the strip returned behind the 0.5 ohm vss feed, both comparators
    resting at their trip points closed a loop through their vss current,
    the feed and the strip, and the CSA loop read 4.2 MHz and 164 degrees.
    Fix: the front-end benches hold both comparators away from their trip
    points; the channel arms the zero-cross comparator only during a pulse.

1.13 Shaper loop phase past 360 degrees
    With the shaper loop opened at its fb pin, its open-loop gain lifted the
    strip's ground-return loop above one, and the phase read 428 to 464
    degrees at ff_hot. Fix: the bench shorts the vss feed while it opens the
    shaper loop, and measures the ground-return loop on its own.

1.14 Sink noise
    The folded-branch sink made 20 to 25 % of the noise. Fix: its gate is
    AC-coupled to the input (5 pF, biased through 1.86 MOhm), so its
    current adds to the input gain, which cut ENC by 10 %.

1.15 Replica starved at high supply and hot fast pfets
    At ff, 1.98 V, 85 C (and fs, 1.62 V, 85 C) the replica's output had to
    source about 1 uA into the shaper's baseline copy, more than its 1/40
    load carried. Its cascode cut off, vcm_sh sat 111 mV below the CSA
    output and the shaper baseline 50 mV low. Fix: the replica's load and
    sink each carry 3 uA more than their share, which keeps the input at
    1/40 and its Vsg unchanged. The CSA output now sits within 3 mV of
    vcm_sh at every corner and crossing run.

1.16 ENC over its limit at fs, 1.62 V, 85 C
    With low passives the shaping is fastest, and ENC read 1840 e (1829 e
    after 1.15). Poly noise of the sink resistor and of Rd each made about
    17 % of it. Fix: the shaping time constants are 10 % longer, which
    gives 1789 e there and 1694 e at ff_hot. The margin at this crossing is
    small.

1.17 Servo margin after longer shaping
    The longer Rcopy lowered the baseline servo's margin to 58.7 degrees
    at ff, 1.98 V, -20 C with high passives. Fix: servo capacitor 1.5 pF.

1.18 A vss step is input charge
    The strip returns to the channel's vss, while the CSA's input pfet has
    its source on vdd_csa, so a step between vdd_csa and vss is charge on
    the strip. The supply-noise record (noise_supply, supply_step at tt)
    read 0.686 MIP and one hit for a 100 uV vss step up and 0.680 MIP for
    one down, against 0.0011 MIP for vdd, dvdd and dvss. A 20 uV vss step
    gives 0.136 MIP and no hit either way, as does a 20 uV vdd_csa step.
    Not fixed: vss and vdd_csa together are the input reference, and the
    pin table asks for their difference to stay below 20 uV in the shaping
    band. The 100 uV vss rows stay in signoff/pending.

2. Timing path
--------------

2.1 MIM multiplier ignored
    The first differentiator had a gain near one. The kit's MIM model uses
    mult only to scale mismatch. Fix: repeated instances.

2.2 Crossing moved 1.8 ns at 4 MIP
    The differentiator output reached the rail on the first lobe and its
    loop opened. First fix: a clamp nfet from the summing node, a 130 uA
    output sink and a gain of 8 instead of 9, which gave 0.03 ns up to
    3 MIP with a soft stand-in drive. With a drive shaped like the real
    shaper output the drawn cell still moved the 4 MIP crossing by -3.27 ns
    at tt and -5.48 ns at ss_cold (see 2.7).

2.3 Comparator delay against slope
    The high-gain third stage had to swing from its mirror level to the
    inverter trip, which gave 0.54 ns of slope-dependent delay at tt. Fix:
    the output inverter is skewed so its trip sits near the mirror level,
    which leaves 0.02 ns between 5 and 50 mV/ns.

2.4 Lost hit at small charge
    At 0.5 MIP (tt) and 0.5 and 0.75 MIP (ff_cold) the zero-cross clock edge
    reached the held-state flip-flop before its clear had released through
    a three-pfet NOR. Fix: an 18 fF MIM load on the clock chain.

2.5 Differentiator input loading the shaper
    With 640 fF of differentiator input the shaper peak ran above its line
    from 14 fC up, where the differentiator's first lobe clamps, and the
    linearity bench gave 3.95 % at tt. Fix: the input and feedback
    capacitors were halved (320 fF and 40 fF) and Rf doubled to keep
    6.3 ns. The bench now gives 0.53 % at tt, with the charge meter of 4.1
    in place as well.

2.6 Front end oscillating through the ground feed
    With the 30 pF strip returned to the channel's own vss, behind the
    0.5 ohm feed, every edge of the zero-cross comparator at rest kicked the
    ground, the strip turned the kick into input charge, and the
    differentiator's gain flipped the comparator again. The channel bench
    showed the shaper wandering by 20 mV and the differentiator by 120 mV
    peak to peak between pulses, and walk varied from run to run. A front-end
    run with the comparator held 0.5 mV from its trip gave 5.5 mV and 45 mV
    peak to peak with the strip on the chip side of the feed and nothing with
    it on the board side. The benches now return the strip to the board
    ground. Fix: the zero-cross comparator's switching stage runs only
    while the amplitude comparator is high or calibration runs, switching
    stages sit on their own dvdd and dvss pins, and the comparator's vdd
    current no longer follows its state. Every bench returns the strip to
    the channel's own vss again, and the channel rests at a few uV peak to
    peak at the differentiator.

2.7 Differentiator clamping
    With gain 8, the first lobe of 3 and 4 MIP drove the differentiator's
    output to its rail, and the clamp device took charge past the feedback
    capacitor even below that. Fix: gain 5 (ten input units against two in
    feedback, Rf halved to about 104 kOhm), clamp removed, 75 fF Miller
    capacitor and a shorter output device for the margin that the larger
    feedback fraction cost. The 4 MIP shift is within 0.07 ns at every
    corner, extracted. Gain 4 was tried first and gave only 4.05 mV/ns at
    the crossing at ss_hot in the channel, because the block bench's fixed
    pulse overstates the slope at the slow corners.

2.8 Follower sink in triode
    At ss_hot the follower's W/L 4 sink sat in triode at 0.23 V, its gate
    capacitance tied the output to the slow bias node, and the follower lag
    depended on slope (0.92 ns at 6.8 mV/ns against 0.62 ns at 38 mV/ns).
    Fix: sink 32/1 and diode 16/1 um.

2.9 Lost hit with a 0.4 MIP threshold
    At ff_cold with the threshold near 0.4 MIP, the amplitude comparator
    fell 0.6 ns before the zero-cross comparator rose, so the flip-flop's
    data was already low. Fix: the data is the amplitude output delayed on
    both edges, and the hit, clear and arming use the amplitude output or
    its delayed copy.

2.10 Hit just after calibration
    The search leaves both comparators near mid-level, and a zero-cross
    edge right after cal_done set a hit. Fix: the clear is held for about
    25 ns after cal_done rises.

2.11 Differentiator supply current on the strip's ground
    At ss, 1.62 V, -20 C with low passives the gain-8 differentiator's
    supply current fell by 101 uA on the 3 MIP first lobe, and through the
    0.5 ohm vss feed and the strip that moved the 3 MIP crossing 1.4 ns
    early (walk 2.12 ns). With the gain-5 differentiator of 2.7 the lobe no
    longer clamps, and walk there is 0.83 ns.

2.12 Second hit from noise at the end of a 0.5 MIP pulse
    In the seeded-noise record at ss_hot (make noise_supply at commit
    aa37e53), one of 60 pulses of 0.5 MIP gave two hit edges. The second
    lobe at the differentiator had ended 24 ns after the crossing while the
    amplitude window was still open, noise held zc low for 8.2 ns, which
    cleared the held state through zclong (about 3 ns), and zc rose again
    1.5 ns before amp fell. A first fix (commit 799424d) lengthened the RC
    to 14 ns and still failed on the same pulse in an ngspice run of the
    record's ss_hot folder with that hit gate, because the RC also
    discharged slowly while zc was high. In the CI run of 799424d at ss_hot
    it ended the first hit of the 45 ns pair 0.7 ns after zc fell. Fix: an nfet empties the RC while zc is high, and the RC
    (240 kOhm, 50 fF) ends the hit 9.5 ns (ff_hot) to 16.4 ns (ss_hot)
    after zc falls. In the channel train the first lobe of the second
    charge of the 45 ns pair holds zc low for 20.6 ns (ff_hot) to 24.8 ns
    (ss_hot), so the pair still gives two hits at every corner (channel
    runs of the CI folders of commit 799424d with this hit gate, one per
    corner).

3. Threshold DACs and calibration
---------------------------------

3.1 Slow DAC settling
    Each code change moves tree-node charge into the string, which recovers
    through its end resistors (about 72 kOhm) with a time constant near
    100 ns, so the tap is still 1.5 to 2.5 LSB off 80 ns after a step.
    Fix: the bias block holds every string end with 1.9 pF of MIM, and the
    sequencer waits 8 cycles after each bit (WAIT_CYCLES) instead of 4. The
    DAC settling bench has not been run again with these changes.

3.2 Regular pfet switches too weak
    A 0.42/0.15 um pfet_01v8 measured 2.3 MOhm at ss_cold on a 0.84 V tap.
    Fix: pfet_01v8_lvt switches (0.42/0.35 um, 33 to 93 kOhm).

3.3 Verilator pragma in a comment
    A comment starting with the tool's name was read as a pragma
    (BADVLTPRAGMA). Fix: the comment was reworded.

3.4 Settle step shorter than the CSA power-up
    With the strip at 0 V when the supplies ramp, the strip's node charges
    to about 1.34 V through Rf; the CSA output stays on the rail until about
    55 us and then settles with a 22 us tail. The supply-ramp record
    (noise_supply, supply_ramp) read 138 us at tt and 166 us at ff_hot,
    against a settle step of 4096 cycles (81.92 us at 50 MHz). Fix:
    SETTLE_CYCLES is 16384 (327.68 us), twice the slowest power-up; the
    same record then read 86.7 to 166.2 us at the five corners, all met.

4. Measurement
--------------

4.1 Sampled test current
    The test charge was first taken as the integral of the sampled current
    of the test source. The corners of a PWL edge are breakpoints, where
    ngspice restarts with backward Euler, and the sampled current then no
    longer integrates to the charge. The probe gave 99.7 to 103 fF for the
    same capacitor depending on the time step, and a lone test deck missed
    by 15 %. Fix: a charge meter (a current-controlled source into 1 pF)
    lets ngspice integrate the current with its own method.

4.2 Step times from sparse samples
    With tanh test edges the channel bench saw one or two time points on
    each edge, so the measured step times were off by up to 0.45 ns and the
    walk with them. Fix: the channel and threshold benches use PWL ramps
    again, whose corners are time points, and the charge meter of 4.1.

4.3 Figures dropped after a miss
    The channel measurement first printed each miss as a line starting
    with "error:", and the sign-off tool then took the whole run as failed
    and recorded none of its figures, so rows at ss_hot and ss_cold read as
    not measured. The measurement also counted hit_n still low from the
    first hit of the 45 ns pair as a stuck line. Fix: misses print as
    "miss:", and hit_n is checked at rest only before isolated charges.

4.4 Loose time steps around the logic bridges
    ngspice cuts trtol to 1 when XSPICE devices are present. Setting it back
    to 7 (``set xtrtol=7``) made the channel bench about twice as fast, but
    the hit edges then came out on a coarse grid: walk read 1.55 ns at tt,
    and ss_cold and ff_cold each lost a 1 MIP hit, which first looked like
    a race in the hit gate (60 fF more on its clock chain only moved the
    loss to 1.5 MIP). With the default the same circuit gives 0.39 to
    0.97 ns of walk and no lost hit at the four corners, so the benches
    keep it.

4.5 Redirect in a control expression
    A ``>`` inside a ``let`` is read by ngspice as an output redirect, which
    left the DAC codes of the threshold bench empty. Fix: the ``gt``
    operator.

4.6 Hit edges stepped over
    A 5 ns largest step in the channel bench let the solver cross the
    comparator and hit edges in one 0.5 ns step, and the hit of a 0.75 MIP
    charge at ss_cold landed 1.2 ns early (walk read 1.39 ns against
    0.62 ns). Fix: 2 ns, which agrees with a run at a tighter reltol within
    0.01 ns.

4.7 Timestep too small at the first clock edge
    With the probe inside the main run, two of eight threshold mismatch
    samples stopped at 10.3 ns, where the first clock edge reaches the DAC
    inputs, with a 0.5 ns first step. Fix: a 0.05 ns first step.

4.8 Close pair taken as a miss
    At ss_hot a hit comes 46 ns after its charge, so the first hit of the
    45 ns pair landed after the second charge and was counted as that
    charge's early hit. Fix: a charge owns the hits until 10 ns after the
    next charge, since no hit can follow a charge sooner.

4.9 Zero-cross walk bench without logic
    With no XSPICE device ngspice keeps trtol at 7, and the hit edges of
    the zclsb bench came out up to 0.15 ns off. Fix: trtol 1 in that deck.

4.10 Quiet rest figure taken for a wrong unit
    The CI run before commit cccc720 failed on rest_differentiator: the
    bench printed the rest peak-to-peak at the differentiator as
    0.0082 mV, and signoff read a figure that far under its 1 mV limit as
    one not printed in mV. The figure was in mV; a quiet rest is a few uV.
    Fix: each configuration that runs the channel bench names
    rest_diff_pp_mv in the bench's as_printed list (commit cccc720).

5. Layout
---------

5.1 Dummy gate tie short of its stripe
    The li1 tie of a dummy gate stopped 0.005 um short of the source stripe's
    li1 (li.3). Fix: the tie runs into the stripe.

5.2 Via pads on gate contacts
    Square 0.32 um met1 pads on the gate contacts came 0.12 um from the
    source and drain lines at a 0.79 um finger pitch (m1.2). Fix: the pads
    are 0.26 um across the finger direction.

5.3 Same-net slivers
    Lines of one net from the two device rows met a channel bus 0.06 um
    apart, which the deck reads as a spacing error on met1 and met2. Fix:
    the drawing script fills every same-net gap narrower than the layer's
    spacing.

5.4 MIM plate bridges meeting at a corner
    Two met3 bridges between bottom plates met at one capacitor corner,
    which only Magic's rules flag (met3.3c). Fix: bridges run along the rows
    and down the first column only.

5.5 Output strap under the Miller capacitor
    The out strap passed 0.25 um under the met4 pad of the Miller capacitor
    (m4.2). Fix: the capacitor moved above the bus, and met3 and met4 gaps
    up to 0.3 um are filled.

5.6 MIM top plates as full met4 sheets
    A full met4 plate over each unit added about 1.8 fF per unit in Magic's
    extraction and put 18.9 fF between in and sum and 4.9 fF between fb and
    sum. Fix: centred met4 pads and separate bottom plates, so no strap
    crosses met3, which brings them to 8.5 fF and 2.9 fF.

5.7 Pair dummies in LVS
    Dummies whose gate, drain and source all sit on the tail are kept by
    LVS and must be in the schematic, while dummies with every terminal on
    one supply net are dropped. Fix: XMD1 and XMD2 are in the schematic.

5.8 Wide single devices against drawn fingers
    The schematic's single wide devices with nf set did not simulate as the
    drawn fingers: the tail and the output sink ran above their 40 uA and
    130 uA. Fix: every finger is listed as drawn. This alone moved the
    3 MIP crossing at ss_cold by 0.37 ns.

5.9 Slow first comparator floorplan
    The first drawn comparator took 3.25 ns at 10 mV overdrive against
    2.41 ns on the schematic, from long pair tracks and a stage 3 spread
    across the cell. Fix: stage 3 and its dvdd well stacked at one end,
    resistor heads under the pairs, which gives 3.05 ns.

5.10 Implant notch and shared ring sides
    A 0.1 um notch between two resistor implant boxes (rpm.2, psdm.1), two
    guard rings drawn over one shared side (licon, mcon) and same-net vias
    0.305 um apart (via.2) failed DRC. Fix: overlapping implants, a skip
    option for ring sides, and stripes joined on met1.

6. Model
--------

6.1 Fixture comparators switching on the analog supply
    The front-end fixture's comparators switch on vdd and vss. With the
    noise bench's 150 mV amplitude threshold only the 2 and 3 MIP pulses
    switched the amplitude comparator, and that moved their zero crossing
    0.6 ns earlier at tt. The first model bench took this for large-signal
    compression and gave the model 0.75 ns of walk against 0.36 ns on the
    transistors (model.error_ns 0.42 ns at tt, first ``signoff sim`` of the
    model bench). Fix: the model's front-end bench puts both fixture
    thresholds far below their signals, so neither comparator switches.
    The compression then fits to zero and the error is 0.116 ns.

6.2 Model walk short of the transistors
    With quiet comparators the fixture's 3 MIP crossing is 0.25 ns later
    than the 1 MIP one, while in the channel train it is 0.15 ns earlier.
    The model follows neither, so its walk is 0.15 ns at tt against 0.36 ns
    on the transistors (model bench, commit ebe1a94), and the hit-time
    error of 0.12 to 0.20 ns over the five corners is mostly this. The
    cause has not been found. Compression is fitted only from zero up,
    because a negative cube term runs away above about 10 MIP.

6.3 Relative paths in the model runs
    The first model records failed at once: the model binary runs in its
    own folder, and the parameter file was named relative to the project.
    Fix: every path handed to the model is made absolute.

6.4 Unchecked edges in the model's block decks
    The first hit-gate and discriminator decks of the model bench took each
    measured edge as found. ngspice keeps no value for a failed measure, and
    an ``if`` on a missing vector is false, so a lost edge would have left a
    parameter out of the file or kept the last ramp's delay. A sum of
    comparisons written with ``<`` inside ``let`` failed the same way
    (note 4.5). Fix: each edge starts at -1 and the decks stop when one is
    still negative, each checks its operating point, the sums use ``lt``,
    and the model bench fails on an error message anywhere in a log, since
    ngspice's progress lines have no newline.

6.5 Garbled numbers read by the model
    Verilator's ``$sscanf`` reads "0.08.29" as 0.08, so a garbled parameter
    or charge file ran without complaint. Fix: the model reads each number
    as a word and checks its characters first; tests of the built model
    cover a garbled, a missing and an unknown parameter and garbled or
    unordered charges.
