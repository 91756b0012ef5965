Design notes
============

Failures met while the converter was built and repaired, each with its cause and the fix that was kept. Figures
name the bench and corner that showed them.

Clock generator
---------------

Divider toggled at the release of power-down
   The first phase after power-down came from the release itself, not from a clock edge (block_clockgen, tt). The
   gate that stops the clock in power-down held the internal clock high, so the slave latch was transparent and the
   release acted as a rising edge. The clock is now gated low (``ck = clk & !pd``), so the first rising edge after
   the release starts phase 1.

Operating point failed at ss_cold
   Gmin and source stepping both failed on the divider's latch loops with the rppd delay resistors at -40 C
   (block_clockgen, ss_cold). Every deck now sets ``rshunt=1e12``, which gives each node a 1 Tohm path to ground
   and lets gmin stepping finish. It draws 1.3 pA a node at 1.32 V, far below any current the benches report.

Gap and early lead over corners
   With gate delays alone the gap would scale by about three between ff_hot and ss_cold, which the budget of 1 to
   3 ns cannot take. The gap and the early lead are set by rppd and cap_cmim delays, which move by about 20 %
   over corners. First values (5.2 kohm and 100 fF for the lead) gave 0.92 ns of lead at tt and 1.01 ns at
   ss_cold; the final ones give a lead of 0.36 to 0.91 ns and a gap of 1.04 to 2.48 ns from ff_hot to ss_cold.

OTA and bias
------------

Gain too low for the swing
   A plain folded cascode reached about 50 dB (block_ota, every corner, worst at ss_hot) because the NMOS Early
   voltage is about 1 V at 0.15 to 0.2 V of Vds. The NMOS cascodes are now gain-boosted against a PTAT fold-node
   reference (vbnc), which gives 67.9 dB at the swing ends at tt and 60.0 dB at ss_hot.

Wide single-finger devices
   A 200 um PMOS drawn as one finger passed 50 nA (every corner). Wide devices are split into fingers of 5 um or
   less, with equal finger widths in each mirror.

Booster wind-up at ss_cold
   With the PMOS sources below half the tail current, the cascode cut off while slewing and the fold node
   collapsed: 60 mV of overshoot and 77 ns to settle. The sources now carry 65 uA, more than half the 120 uA tail.

Slow settling at ss_hot
   tau was about 11 ns because the real load is about 4.4 pF with worst-case capacitors and self-loading, not
   3.6 pF. The tail went to 120 uA and the input pair to 240/0.15 um.

Output stack leaking in power-down
   With the switch block holding the outputs high, the NMOS stack under each output leaked 0.67 uA per side at
   ff_hot, 5.1 uA for the whole loop. A short footer under the sinks opens in power-down, with its replica in the
   vcmfb branch, so the common mode is not moved.

Amplify noise dominated by the boosters
   The .noise breakdown of the amplify step (stability, tt) gave 78 uV of the 111 uV from the gain-boosting
   amplifiers, whose input noise moves the fold node. It reaches the output through the fold node's conductance,
   which is high because the sink sits at the edge of triode (0.121 V of Vds against 0.126 V of Vdsat), and at high
   frequency it acts like the kT/C noise of the booster output. Four times the booster current took the group from
   88 to 48 uV but the booster margin to 35 degrees, and stronger booster devices slowed settling at ss_cold from
   43.1 to 52.2 ns, so both were dropped. The fold-node sinks went from 63/0.3 um to 105/0.5 um, which lowered the
   noise a little and the offset more. The 60 uV budget needs about 2.3 times the capacitance and the gm, about
   1.3 mW for the OTAs alone, over the 1 mW row, so the amplify noise stays at 93 to 136 uV and is listed.

Noise totals of the kit's transistors
   ngspice's per-device noise totals are not the power sums of each device's noise sources for these models (264
   against 119 uV), so the stability bench sums the individual sources by device group itself. The rppd resistors
   do make noise (28.75 uV against 28.74 uV from 4kTR, 1 kHz to 1 MHz).

Common mode moved by the small cmfb replica
   A replica error at the cmfb node is multiplied by (cmfb capacitors + sink gate capacitance) / cmfb capacitors at
   the output. With one finger as the replica, 8 mismatch seeds gave 17.2 mV of sigma and one seed at 46.6 mV. The
   replica is now four fingers of the new sink (4/42 of one OTA half, about 9 uA more bias current), which gives
   6.4 mV of sigma.

Timestep too small in the OTA step and at ss_cold
   block_ota's step at reltol 1e-5 stopped on the bias power-down node until the deck set rshunt=1e12. Convert at
   ss_cold stopped at 25 ns with the cmfb replica's footer at 2/0.13 um; at 2/0.15 um it runs.

Bias start-up overshoot
   The first start-up device drove the reference current to 11 times its final value and pushed settling past
   1 us. It is now 0.3/0.13 um. The vcmi follower leaked 0.43 uA in power-down at ff_hot until its drain was hung
   from the internal power-down rail.

OTA offset against the 8 mV budget
   Over the 8 fixed seeds at tt the OTA output offset is 8.91 mV at 3 sigma on the schematic and 10.8 mV on the
   devices of the drawn core, whose different device order gives each seed other draws; with 8 seeds the figure
   scatters by about a quarter. block_ota builds its OTA from the ota and mdac_array subcircuits, so it simulates the
   schematic even through signoff/gull_radix.toml. Each device's threshold, mobility, length and width were moved
   alone at tt and weighted by the kit's mismatch sigma for that device, which gives 9.5 mV and reproduces each seed
   within 0.2 mV. The fold-node sinks carry 49 % of the variance, the input pair 34 % and the booster mirrors 14 %.
   Most of the pair's share is the kit's length mismatch of 2 nm per instance, which does not shrink with width and
   at L = 0.15 um outweighs the threshold term. Longer sinks (105/1 um) gave 8.15 mV with unchanged settling at the
   ss corners, but their doubled gate capacitance at the cmfb node halved the cmfb bandwidth and raised the
   common-mode sigma from 6.4 to 8.9 mV. Wider sinks (210/1 um, 7.90 mV) load the fold node, a longer pair
   (200/0.18 um with the longer sinks, 6.29 mV) has less gm, and longer booster mirrors (1/4 um, 7.72 mV) add a slow
   booster doublet. These cost 2.5 to 17.5 ns of settling at ss_cold and ss_hot, where the drawn core has no margin
   left, so none was kept.

Switch block
------------

Booster recharge at ss_cold
   The boost capacitors were refilled from vcm through a PMOS with its gate at 0 V, and the boosted gate sagged
   from 1.56 V to 1.43 V within four cycles (block_switches, ss_cold). Each capacitor is now refilled by an NMOS
   whose gate is the boosted node of the booster that runs in the other phase.

Plain PMOS switch to vrefp
   A 42/0.3 um PMOS read as 4.4 kohm at tt, near weak inversion with about 0.8 V of drive and body effect, and
   would have leaked 120 nA in power-down. The dac switches are boosted NMOS.

Gap reset too slow
   The old sample was left at 1.6 to 2 % at tt and 15 % at ff_hot (by charge) because the erase path ran through
   both top-plate switches to vcmi and the short's booster turned on late. Wider shorts, a faster booster stack, a
   tp-to-tn short and a decoupled gated rail bring it to 0.43 % at ff_hot with the 1 ns gap.

Top-plate short opening at the sampling instant
   Driven from the early phase, the tp-to-tn short opened together with the top-plate switches and left
   +-300 uV of differential error that followed the sample. It is now driven from the short enable, which ends
   before the early phase falls (+-70 to 124 uV left, mostly a gain error).

Both dac bars evaluated on a late decision
   The two precharged bar nodes shared one foot, so a decision that changed after the amplify phase had started
   discharged the second bar too, and both dac sets closed. Each bar's path now runs through a lock gated by the
   other bar, with keepers, and dec is taken from the bar of the amplifying mdac, not from the comparator.

Lock alone lost a race at the phase edge
   A new decision 0.05 to 0.3 ns after the p2 edge stalled the old bar halfway, both enables boosted and the wrong dac
   gate reached 1.82 V (late, 1 double enable at ff_hot and 3 at ss transistors with bcs passives). A feedback NMOS
   gated by the bar's own enable now finishes a discharge once it has started.

Fixed input steps never made a late decision
   The time from strobe to phase edge is 1.48 ns at ff_hot, and a 30 uV step resolves in 1.3 ns, so steps around
   zero never resolved late. The late-decision bench first finds the trip point with a 14-step search steered by
   dec, then steps 1, 0.3, 0.1 and 0.03 mV around it with the old decision opposite.

Booster release stress
   The single release NMOS saw about 1.85 V of Vds at ff_hot, and the boost node fell while the gate was still high,
   forward-biasing the pass PMOS's drain. The release is now two NMOS in series, the upper with its gate at vdd,
   clocked by the phase so that the gate falls before the boost node. A release returned to the enable kept the
   gate a threshold behind the boost (0.4 to 0.7 V of forward bias at any fall rate), and a clocked release without
   a precharge device lost 57 mV of gate level, so a phase-gated NMOS from the enable to the gate now precharges it.
   The largest Vds is now 1.43 V (ff_hot, on an off device) against the model cards' 1.6 V, and the largest forward
   bias 0.42 V on a pass drain and 0.50 V on a hold source.

Input short left closed into the amplify phase
   With the release of each booster clocked, the bottom-plate short's booster was released by live, which stays low
   while the input is shorted (zero) during the calibration captures. Its gate then stayed boosted after p1e fell,
   and the short fought stage A's dac through the amplify phase of cycle 0: the bottom plates crept from -0.396 to
   -0.409 V instead of -0.410 V, and the stage A fit left 4.4 mV (loop, tt, on the extracted core). The convert and
   late-decision benches never short the input, so they did not see it. A second release stack clocked by p1eb now
   opens the short when p1e falls. It fights the short's turn-on briefly at the start of the gap, and the charge
   left after the gap reset at ff_hot rose from 0.17 to 0.26 %, which leaves 0.5 uV of the old sample at the input.

Short's boost bled by a slow flip enable
   A 0.5 um pull-down on the flip enable kept the flip boost high into the gap, where it gates the short's refill
   device, and the old sample left rose to 0.36 %. The pull-down is 1 um.

Mid-scale short closed by a flipping decision
   The mid short's gate was pulled up from the flip enable through two PMOS gated by dp and dn. When a decision
   flips near the p2 edge, the comparator's output register drops the old output before it raises the new one, so
   dp and dn are both low for up to 0.4 ns. The gate then rose to 0.74 V at ff_hot (late, mid_enable_max_v), against
   the short's threshold of 0.11 V there, while a dac set closed. Gating that pull-up by the two dac enables removed
   the glitch for flips after the edge but left 0.48 V for a flip just before it, because neither enable has risen
   by then (a sweep of the flip time in a deck of the clock generator, switch block and output register, not kept).
   The gate is now pulled up through one PMOS gated by mid_ready_bar. mid_ready rises through two weak 0.3/0.5 um
   PMOS on dp and dn, so mid_ready_bar falls 0.45 ns (ff_hot) to 0.7 ns (ss_cold) after both are low and ignores
   the flip, and dp, dn and either dac enable pull it low. At mid-scale the comparator clears dp and dn 0.45 ns
   (ff_hot) to 1.7 ns (ss_cold) before the edge. The gate now stays below 17 mV (late, ff_hot), and the short closes
   0.33 ns (ff_hot) and 0.58 ns (ss_cold) after the edge, against 0.52 and 0.78 ns before (block_switches).
   mid_ready is driven from vdd so that it is defined in power-down, and its pull-downs leak about 8 nA per switch
   block at ff_hot.

Comparator
----------

State-dependent hysteresis
   The first StrongARM decided +1 at every input within 20 mV (block_comparator, tt) because the output latch
   loaded the two latch nodes differently according to its stored state. The loads are now state-independent.

Idle pair moving the threshold
   With +-0.1 V on the idle pair, the threshold moved by 4.8 mV at ss_cold through the shared floating tail. Each
   pair reaches the drain nodes through its own cascode, and the idle pair is cut off.

Offset at ff_hot
   A plain StrongARM showed 9.7 mV of offset sigma over 16 seeds at ff_hot, where the latch thresholds leave almost
   no integration gain. A double-tail latch stage brings it to about 3 mV sigma (10 mV at 3 sigma, inside the
   12 mV budget).

Mid-scale latched on the wrong edge
   mid changes at the falling clock edge while a strobe is still high, so latching it on the strobe let a late
   change reach the dac. The mid bit is latched when the latch resolves.

Loop
----

Input released in the middle of cycle 0
   The first ramp sampled the input for half of cycle 0 and stage B's output for the rest, so the codes did not
   follow the ramp (ramp, tt). The logic cleared sel_ext at the falling edge in cycle 0 instead of cycle 1. It now
   holds sel_ext and zero until the falling edge of cycle 1, and the sequencer test checks the selection at the
   rising edge that ends cycle 0.

Sampling instant inside the top-plate switch's turn-off
   Residues taken where the early phase crossed half the supply carried the top-plate switch's injection, a step
   of up to 0.65 mV. They are now taken where the early phase has fallen by a tenth of its swing.

Quantisation hidden by evenly spaced levels
   The first convert levels were 96 LSB apart, so every level had the same quantisation error and the line fit
   removed it (0.004 LSB). The levels are now spaced by fractions of an LSB.

Free-running loop latched in the wake-up wait
   The 8 mV step of the output common mode at ss_cold was not a common-mode error of the switch block. With its
   input deselected in the wait, stage A left 463 mV in the second cycle after the release, while bias and cmfb were
   still settling. This is beyond the 409 mV fixed point of the loop's map, so the residue grew until both OTAs sat
   at 1.03 V differential with every decision at 1, until the first frame's input sample. With only the booster
   release returned to its first-cut form the loop stayed in range (step 0.07 mV), and with the dac decode, the
   short's second release or the mid-ready gating returned alone it latched (-7.69 mV each). Holding the input short
   through the wait left the shorted plates' common mode drifting near 0.7 V and gave -3.48 mV. The same with NMOS
   resting the shorted plates at vcm gave 0.22 mV, at four more devices that act in every gap. Stage A now samples
   the input through the wait, except in its last cycle, which gives 0.51 mV (wakeup, ss_cold, run by itself) and
   moves vbp and vcmi by less than 0.7 mV when conversions start. The co-simulation log reports a select only once
   calibrating or ready is set. The loop still runs free during the solve, and the first frame's input sample ends
   any latch there.

Calibration logic
-----------------

Weights indexed from the wrong end
   The first statement of the weights for the fixed-point solve multiplied the reciprocal radices of decisions 0 to
   n - 1 into weight n. With unequal radices that swaps the two roots, so a stage A at 1.80 and a stage B at 1.92
   came back as 1.92 and 1.80 (found numerically against the floating-point solve). Weight n is the product over
   decisions 1 to n, which is the floating-point solve's weights divided by 1/beta_A and has the same root.

Two chord iterations too few
   With the Jacobian held at the design radix of 1.86, two iterations from radices of 1.80 or 1.92 left 0.013 % and
   0.016 % of error, in floating point and in the logic alike, against 0.002 % wanted. Three leave 0.0007 % and
   0.001 %. The logic runs four, and the whole solve takes 133 bit cycles.

Icarus and the model's parameter reader
   Icarus 13 accepts neither a case statement on strings nor ``string.getc``, and its first reader of the parameter
   file stopped on every line. Names are now compared with ``==`` one by one.

Flow run time
   The logic first mapped to about 23,700 cells (261,600 um2) and the flow took 38 minutes on 8 threads and 107 on
   two, most of it in detailed routing. The encoder now adds one weight a bit cycle from the solve's own
   multiplier, the solve shares one adder for each row of its chord matrix and forms its small products by shifts,
   and the multiplier is Booth-encoded. That leaves 14,400 cells after synthesis and 15,400 routed (174,500 um2).
   With abutted cells the row search of pin access took 9 minutes of CPU in global and again in detailed routing,
   so every cell is padded by one site, which brings each search to half a minute. Metal2 and Metal3 are derated
   by 0.75 and 0.6 in global routing, which moves vertical wire to Metal4. The flow by itself then takes 18.7
   minutes on 4 threads (2,830 s of CPU), 10 of them in detailed routing, which makes three full passes before it
   is clean. The generic abc pass still ran past 9 minutes, so synthesis keeps -noabc. A placement that is not
   timing driven saved a minute but left pd 2.39 ns after the falling edge, beyond the loop bench's delay sweep.

Late decision in the encoder's adder
   The first encoder that added one weight a bit cycle took dec into a 29-bit carry chain in the cycle it arrived,
   and missed setup by 0.74 ns at synthesis (slow corner, 12 ns input delay). Each decision is now registered and
   added a cycle later, and the code adds the last one as it is reported, so the latency is unchanged.

en synchroniser and the loop decks
   en passes two registers on the falling edge, so the logic starts every wake-up two bit cycles later, and the
   first frame begins at 2.3774 us instead of 2.2345 us after the release. The loop, convert and ramp decks had
   their input steps and their ends placed for the old start, and are shifted by those two cycles.

Power of the logic with the bit clock running
   Every one of the first logic's 709 registers took every falling edge of the bit clock, although the capture and
   solve registers hold still once the radices are solved, and the solve's multiplier formed a new code weight in
   every bit cycle of a conversion. The power bench (routed netlist with its typical delays, gate level around the
   real-number model, OpenSTA with the typical Liberty) gave 3.21 mW converting, 1.8 mW of it glitches in the
   combinational cells, 1.92 mW calibrating and 1.33 mW in power-down with the clock running. With the macro's
   0.661 mW the converter drew 3.87 mW against 1 mW. A first estimate of 0.98 mW came from a synthesised netlist
   with no clock tree, no wires and no delays.

   The registers now sit behind twelve of the kit's clock gates (sg13g2_lgcp_1). Each gates the inverted bit clock,
   so its registers take the gate's rising output at the falling edge of clk, and it opens only in the cycles in
   which its group loads. The en synchroniser and the six controls to the analog blocks stay on the bit clock
   itself, because gating the controls moved them to 2.1 to 2.7 ns after the falling edge. The first conversion
   frame after a solve forms the 13 code weights with the shared multiplier as before and shifts them into a table,
   and later frames read them from it, so the multiplier holds still while converting. Those frames start the
   encoder's sum at minus the sum of the weights and add twice the weight of each high decision, which gives the
   same sum modulo 2^29, and the sum is not clocked on a low decision. Every code is unchanged (logic bench, and the
   outputs of the old and new RTL compared at every bit cycle over 200 random wake-ups, power-downs and resets).

   The flow's clock tree was built of sg13g2_buf_16 by default, with delay buffers ahead of the gates to balance
   the latency behind them, and in a first route of the gated logic it drew 66 of the 73 uW of power-down. It is now
   built of sg13g2_buf_2 without that balancing. Antenna diodes count against the liberty fanout limit of 8, and one
   net of seven loads took five of them, so the repair after the clock tree holds nets to five loads. That repair
   adds about 2,300 buffers and 11 uW.

   In the closing run on 75f20db the logic draws 0.127 mW converting, 0.728 mW calibrating and 18.8 uW in power-down
   with the clock running, and the converter 0.787 mW. The routed logic has 18,629 cells (207,190 um2, against
   176,425 before), setup slack 4.42 ns, hold slack 0.094 ns and no violation, and its controls now follow the
   falling edge by 0.39 to 1.20 ns.

Route before sign-off
   The power bench needs the routed logic, and signoff runs its benches side by side, so a route inside the flow
   bench could not be waited for. The route is now built by make flow, which .ci/run starts in the background
   before sign-off. It holds a lock while it runs and stamps the sources it was made from, and the flow and power
   benches wait for the lock and refuse a route of other sources.

Model bench
-----------

First loop samples after the start at ss_cold
   The stage deck's loop samples after the shorted-input start landed 0.14 and 0.36 V off the line at ss_cold
   (model bench, closing run of c19132f), so stage A's fit for decision +1 had a gain of 1.16 and the model's slow
   ramp never reached code 1023. A 560 ns warm-up and a start at 23 mV did not mend it. The deck powered the switch
   blocks up for its operating point, where the top-plate switches are open, so the top plates floated at 0.62 V.
   The first sampling phases pulled vcmi from 0.23 V to 0.59 V, and vcmi falls only through its 7 uA sink, in about
   1 us. With 0.6 to 0.9 V on the top plates the PMOS input pairs at 1.08 V and -40 C had no tail headroom, so both
   stages settled slowly and with the wrong gain. The switch blocks now share the power-down line of the clock
   generator and the comparator and start from power-down with the top plates tied low, as after a wake-up. vcmi
   then settles within 250 ns and the first amplify phase lands within 0.1 mV of the nominal line. Stage B's
   decision after every mid-scale start is forced as in the logic's captures, and the bench fails if dec differs
   from it. ENOB 9.58 bit, DNL 0.34 LSB and INL 0.47 LSB at ss_cold (model bench run by itself).

Whole-loop stage deck
   Decisions fed to the dacs from the bench drove residues out of range within about three steps, once stage
   offsets of 10 mV and comparator offsets of 12 mV were allowed for, so the stage deck runs the whole loop with
   its own comparator and the bench in place of the logic, at about 8.5 s of CPU a bit cycle. Since the switch
   blocks start from power-down, one pair of warm-up cycles is enough at both clock rates. The plan uses two
   mid-scale starts with forced decisions and starts at +-0.395 V, close to the loop's fixed points, whose first
   steps stay predictable, and gives every decision five points in 15 pairs with 8 mV of stage offset, 12 mV of
   comparator offset and 0.3 % of gain error. The deck runs 32 bit cycles at both rates instead of 36 and 40
   (575 s a corner run at tt against 689 s). KLU saved nothing on this deck, and a 5 ns print step saved 6 % but
   moved residues by 0.5 mV. trtol = 20 moved residues by up to 290 uV and reltol = 3e-4 stopped the run, so the
   tolerances stay. Five points for each of four decisions and two at mid-scale need at least 24 amplify cycles,
   about 200 s a deck, so the 16 decks of four corners and eight samples need about 0.9 core-hours at this cost of
   a bit cycle, over the 0.5 that the plan gives the bench.

Planted Cs fault stopped the model bench
   The first closing run of the 32-cycle plan failed its fault stage: with the Cs array at 7 units over 6 the
   stage deck gave stage B only four points for decision -1, and the bench, which then asked for five, stopped
   without a figure, so radix_window_a had no value to fail on. A fit of three terms needs four points to leave a
   residual, so the bench asks for four again, and the plan still gives five to a circuit near the design radix.
   On that run's saved deck the fitted radices come out at 2.186 and 2.180.

Layout
------

Dummy top plates open
   LVS found 29 extra cap_cmim with isolated top plates. The kit's cmim PCell insets the top plate by 0.54 um at a
   width of 9.9 um against 0.08 um at 11.5 um, so the tie tab stopped 40 nm short. The tab now starts at the
   capacitor's centre.

Metal spacing and area of gate straps
   The gate strap sat 0.23 um from the drain strap where wide lines need 0.24 um (M2.e), and a single 0.13 um finger's
   gate bar had 0.086 um2 of Metal1 against 0.09 um2 (M1.d). The strap moved by 20 nm and the bars reach 0.15 um past
   the outer gates. Tap vias computed from the row width fell off the 5 nm grid, so every shape is snapped to it.

Array symmetry
   Exact centroids for all four groups (Cs and Cf of each side) and a point symmetry between p and n cannot coexist
   on a 3 by 9 plan with a centre dummy: the 7-unit groups need an odd number of middle-row pairs and the 6-unit
   groups an even one. The plan keeps the exact centroids, and the wiring keeps p and n equal (sbp and sbn carry 155.6
   and 156.2 fF).

Extracted fingers
   Magic extracts every gate finger as a device, 498 in one core against 31 in the schematic, and each PSP instance
   costs the same time per Newton iteration whatever its width, which would have tripled the loop's CPU time. The
   loop benches simulate the extraction with parallel fingers merged into multi-finger devices (gullradix.merge),
   with every capacitance that Magic extracted.

Settling of the drawn core
   A step copy of the drawn core (one sampling and one amplify phase, 0.39 V at the output, next stage as load) on
   Magic's flat extraction settled to 0.1 mV in 58.7 ns at ss_cold and 58.5 ns at ss_hot, against 50.4 ns for the
   schematic. Each top plate carries about 140 fF of wiring, 35 fF of it to the other plate, but a row gap of
   9.6 um that cut this coupling to 25 fF gained only 0.1 to 0.4 ns. The time is lost to an overshoot of about
   0.4 mV that decays with about 9 ns, from the boosters driving the NMOS cascode gates. The kit's PSP model gives a
   14-finger device about 12 % less gate capacitance than 14 single fingers (192 against 218 fF at ss_cold in an ac
   run), so the schematic and the merged extraction that the loop decks simulate show little of it: with only the
   cascode fingers kept apart the merged core settles in 58.2 ns instead of 49.2 ns, and convert at ss_hot in
   61.6 ns. A bias 33 % higher gave 47.2 and 47.7 ns, and twice the booster current on top of it 43.0 and 41.6 ns
   (convert 49.4 ns and 0.367 LSB at ss_hot), but that convert at ss_cold stopped on a too small time step at
   8.23 us and the power at tt rose from 0.661 to 0.884 mW. Neither was kept, for want of a run at every corner
   and of every bench with the new bias. Keeping the cascode fingers apart in every loop deck would cost about half
   as much CPU again.

Simulation
----------

Time step limited by the print step
   A 1.8 us clock-generator run took 198 s with 91,000 time points. ngspice takes the maximum step from the print
   step when that is the smaller, and the deck had ``.tran 20p``. With ``.tran 2n`` the same run took 28 s with
   5,300 points and the same delays within 4 ps.

XSPICE lowers the truncation tolerance
   Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit. With the logic in d_cosim this
   nearly doubled the loop's CPU time (463 s against 248 s for 0.4 us). The decks set ``xtrtol=7`` before the
   transient.

CPU time of the whole loop
   The first assembled loop ran at about 600 s of CPU per microsecond with reltol 1e-5, against the 45 to 65 s
   that the plan assumed for 300 devices. The loop has about 480 devices, and the kit's PSP model (gate current,
   GIDL and impact ionisation enabled) costs about 7 ms per Newton iteration for the whole netlist. reltol 1e-4
   gave 2.4 times, and chgtol 1e-13 another 1.8 times, for about 90 s per microsecond.

Tolerance of the loop benches
   reltol 1e-4 and chgtol 1e-13 replace the plan's reltol 1e-5. Convert at tt was run with both halved: the fitted
   radices moved by 0.0043 % (A) and 0.0032 % (B), inside the 0.005 % that the plan allows, and the worst code error
   by 0.0002 LSB, at 1.8 times the CPU time.

Wake-up judged on ripple
   The first wake-up measurement required every bias line to stay within 0.5 mV of its final value, and no line ever
   did (wakeup, every corner), because the switching puts 0.6 to 30 mV of ripple on them. Each line is now sampled
   once per bit cycle where a top-plate switch opens. The bias current is judged on vbp and vbn, the gates of the
   current sources, and vcmi is printed only, since its level moves with the load when conversions start.

Wake-up set by vcmi at the start of conversions
   Judged within 2 mV like the output common mode, vcmi set the wake-up figure at ss_hot to 2.25 us, over the
   2 us row. It had settled within 1 mV by 1.25 us after the release, and moved by about 2 mV when the logic started
   converting and the top plates began to draw on it. vcmi and vcmfb are bias lines, so they are judged as the bias
   current is, within 1 % of their final level, which gives 0.96 us there.

Wake-up judged on the level that conversions bring
   After the switch repairs the wake-up row failed at ss_cold, 2.32 us against 2 us (closing sign-off run). Every
   sampled line was flat from 0.7 us after the release, and stepped when the logic started converting: the output
   common mode at the end of amplify by 8 mV, vbp by 4 mV, vcmi by 14 mV. The averages of vbp, vbn, vcmi and vcmfb
   over each cycle do not move at that point, so for the bias lines it is the ripple seen at the sampling instant
   that changes with the switching pattern. The output common mode averaged over a cycle does move, by 6 mV, and
   was within 2 mV with the first cut's switch block, so the dac decode or the clocked booster release changes the
   common mode of a free-running loop against one that converts; the cause is not isolated and is listed. Each line
   is now judged against its level in the last cycle before the first frame, must settle 0.25 us before it, and its
   step once conversions run is printed apart.

Ramp over its time limit
   The ramp bench needed more than 45 minutes of one core in the whole run (ramp, tt), against the 25 minutes that
   the plan allows a ramp run. Two causes were found. The loop runs at 110 to 140 s of CPU per microsecond with
   about 480 devices instead of the 300 that the plan assumed. And a continuously moving input doubled the cost of
   every time point: 4 us of the ramp deck took 859 s with the ramp and 427 to 444 s with the input held, with the
   same 11,380 accepted time points, because the moving input couples into the analog nodes through the off
   switches and ngspice can no longer bypass any device between clock edges. The ramp now rises once a frame, in
   the middle of it, and is held while the input is sampled, so the loop takes the same samples as from a
   continuous ramp. The bench's limit is 75 minutes. Fewer devices in the switch blocks, the comparator and the
   clock generator are the way back to the plan's budget.

Curvature of stage A beyond the straight line
   In convert, where stage A samples inputs up to +-0.38 V, its straight-line fit leaves up to 141 uV at tt and
   164 uV at ss_cold, against 9 to 32 uV in the loop bench, whose captures keep the residues smaller. Stage B stays
   within 12 to 26 uV. This is the gain compression near full output that the model must carry as a measured
   transfer per decision; the radix rows keep the straight-line fit.

Operating point of the whole loop
   Gmin stepping fails on the whole loop at every corner and source stepping finishes it, after 6,600 to 10,400
   Newton iterations (about a minute and a half). The loop benches now start discharged: every source of the
   harness starts at 0 V and reaches its level in 40 ns, while the logic still holds power-down, so the operating
   point is the trivial one at zero supply. The loop bench at tt took 827 s of CPU with five runs sharing the machine
   (1021 s in the first cut's whole run, eight runs sharing it), with the
   reference radix errors unchanged to 0.0001 % (0.0026 % and 0.0023 %).

Print step of the block benches
   The clock generator's bench still ran ``.tran 20p`` and took 208 s at tt. At ``.tran 1n`` it takes 37 s and
   every edge it measures moves by 3 ps at most. The bias bench went from about 4 minutes to 35 s at ss_cold, from
   ``tran 0.1n`` to ``tran 1n``, with the same settling times.

Print step of the loop benches
   The loop decks ran ``tran 1n``, which caps the time step at 1 ns. With ``tran 2n`` the loop bench at tt took
   785 s instead of 827 s (19,411 accepted points instead of 22,624), and the fitted radices moved by less than
   0.00001 %.

CPU of the whole run
   The closing run took 11,441 s of ngspice CPU, 3.18 core-hours, and 36 minutes on eight cores; the whole run before
   it, on the same netlists, took 9,095 s, so one run's CPU seconds vary by about a quarter. Against the first cut's
   3.6 core-hours the starts without an operating point, the 2 ns print step, the shorter records and the merged
   fingers of the drawn core saved more than the repairs added (the switch block grew from 94 to 118 devices and the
   late-decision bench costs 450 s). It is still over the 3 core-hours that a two-core machine allows, and listed.

Truncation tolerance
   Doubling reltol to 2e-4, or trtol to 14, cut the loop bench at tt by a third (547 s and 562 s), but moved the
   fitted radix of stage B by 0.0054 % and doubled the fit residuals (8.7 to 19 uV). That is over the 0.005 % that
   the plan allows between a tolerance and its half, so reltol stays at 1e-4 and trtol at 7. Of the 785 s, 720 s
   are device evaluation (matrix load), and factoring takes 64 s, so a faster solver would gain little.

Sparse solver of the loop decks
   The loop decks ran on ngspice's default sparse solver. With KLU the same 1 us of the loop bench at tt took 104 s
   of analysis time instead of 118 s, with exactly the same 13,700 iterations and 3,196 time points, so the loop
   harness and the late-decision bench now use KLU. The benches with .noise keep the default solver.

Analysis time is elapsed time
   ngspice's 'Total analysis time' in this build is elapsed time: one stage deck read 294 s alone and 941 s with
   the machine loaded. The CPU table of a whole run prints it for every deck, so it reads high when many runs share
   the machine, which may explain the quarter by which two whole runs on the same netlists differed. The command
   benches print their own cpu_s, the CPU time of their child processes. Every deck now ends by printing
   spice_cpu_s, the user and system time of its own ngspice process read from /proc, and the CPU table totals that.
   On a machine shared with one busy loop, a short deck printed 10.5 s of analysis time for 5.3 s of CPU. In the
   model bench of the closing run of da3807f, the stage decks' analysis times added up to 11 % more than their CPU
   time, with eight runs on eight cores.

Integration method and tolerances of the stage deck
   The stage deck at tt was run by itself with four changes, and its fitted transfers compared with the plain run
   (269.9 s of CPU, 7,679 time points). Trapezoidal integration took 199.6 s and 5,607 points, but moved residues by
   up to 463 uV and the fitted radix of stage B by 0.020 %, four times what the plan allows between a setting and
   its half, so the decks stay on gear. A maximum gear order of 3 took exactly the same time points. vntol 1e-5 and
   abstol 1e-11 saved less than 1 % of the Newton iterations, since reltol sets the convergence of the PSP devices.
   A Verilator build of the model at -O0 took 5.5 s less to compile, and its slow-ramp run 16 s more, so the build
   stays at -Os.

Looser tolerance in the wake-up wait
   No figure of the loop, convert and ramp decks reads the first 2.38 us, which the logic spends in its wake-up
   wait, so a looser reltol there would not move them. ngspice's option command does not reach a transient that a
   stop condition has paused: an RC test resumed at reltol 1e-6 after 10 us at 1e-1 took 104 points in its second
   half against 941 with 1e-6 throughout. The decks keep one set of tolerances.

Source of the stability figures, and the repeat count of the characteristics
   The datasheet labelled the OTA, CMFB and gain-booster phase margins as from the extracted core, and the README
   said that every transistor figure had both MDAC cores extracted. The stability bench breaks the loops of the
   schematic subcircuits ota and mdac_array, which the extracted core does not replace, so those rows, and its
   amplify-noise estimates, are the schematic's. Cause: the generator's source table gave one label to every
   transistor bench. Fix: the stability rows say "transistors, schematic", and the README names the exception; the
   core bench's phase margin of the drawn core stays extracted. The datasheet also offered repeats 1 to 4 without
   saying that its characteristics hold at 4; with one repeat the radix spread grows and DNL passes 0.5 LSB after
   some wake-ups, as the design review's case D5 foresaw. The repeats port and the sentence above the table now
   say so.

CPU time depends on the machine
   The closing run of e2b96d1, which changed documents alone, took 6,249 s of simulation (1.74 core-hours), 1,081 s
   of flow and 22 minutes, on an eight-core AMD EPYC with one thread a core. The run of 75f20db, with the same
   netlists and the same figures to four digits, took 13,767 s, 2,721 s and 45 minutes on the machine of that
   session, whose processor was not recorded. Each bench took 1.5 to 2.5 times less CPU, 2.2 times in all, so the CPU
   budgets are a property of the machine as much as of the benches, and ci_cpu and flow_time stay listed with both
   figures.
