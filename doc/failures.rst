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

2. Timing path
--------------

2.1 MIM multiplier ignored
    The first differentiator had a gain near one. The kit's MIM model uses
    mult only to scale mismatch. Fix: repeated instances.

2.2 Crossing moved 1.8 ns at 4 MIP
    The differentiator output reached the rail on the first lobe and its
    loop opened. Fix: a clamp nfet from the summing node, a 130 uA output
    sink and a gain of 8 instead of 9. The shift is 0.03 ns up to 3 MIP at
    tt.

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
    ground. The design fix, a ground path for switching current apart from
    the strip return, is open.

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
