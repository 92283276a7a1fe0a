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

1.6 Kit bin limit
    A 2000 um input pfet gave "could not find a valid modelname", because
    the bins stop at 1010 um of total width. Fix: repeated 1000 um
    instances.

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

3. Threshold DACs and calibration
---------------------------------

3.1 Slow DAC settling
    Each code change moves tree-node charge into the string, which recovers
    through its end resistors (about 72 kOhm) with a time constant near
    100 ns, so the tap is still 1.5 to 2.5 LSB off 80 ns after a step.

3.2 Regular pfet switches too weak
    A 0.42/0.15 um pfet_01v8 measured 2.3 MOhm at ss_cold on a 0.84 V tap.
    Fix: pfet_01v8_lvt switches (0.42/0.35 um, 33 to 93 kOhm).

3.3 Verilator pragma in a comment
    A comment starting with the tool's name was read as a pragma
    (BADVLTPRAGMA). Fix: the comment was reworded.
