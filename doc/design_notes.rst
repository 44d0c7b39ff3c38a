Design notes
============

Each entry below is a design failure met while the channel was built, with
its cause and the fix. Figures name the run that gave them. All of them come
from schematic simulations unless an entry says otherwise.

Control logic and co-simulation
-------------------------------

**The co-simulation stalled at time zero.** The first d_cosim wrapper declared
its ports as ``logic`` and used ascending ranges, and one output vector was
57 bits wide. ngspice then hung at t = 0, or read bits in the wrong order. The
cause is the Icarus bridge, which takes nets only, maps descending ranges
MSB first and stalls on bits 30 and 31 of a wider vector. The wrapper
``rtl/cs_ctrl_cosim.sv`` now has net ports, descending ranges and two output
vectors of 29 and 30 bits, which the instance in ``ip/cs_channel.spice``
lists in one bracket. A bridge test deck showed ``busy`` falling at the
expected 128.5 us afterwards.

**The N bridge node fell below ground.** With every non-group node of both
halves waiting in its start state, setting l3 to l0 of the N half pulled its
bridge node down by VREF/16 per unit, to -0.64 V, which turned on its own
reset switch. The acquisition states were changed: the N half holds C1 and
l3 to l0 at ground and the P half holds C2, C0 and l1 at VREF. An ideal-charge
Icarus testbench of the sequence gave exactly round(512 + 448 s/VREF) on six
random windows with these states.

Sampling switches and selector
------------------------------

**An NMOS with its source on vneg leaked nanoamperes.** With the body on the
substrate, a source at -0.30 V is forward body biased. Such a device leaked
2 to 4 nA at ff_hot with its gate at its source, and stacking barely helped.
Every NMOS with a source on ``vneg`` now sits in an isolated p-well (kit
``isolbox``) with its body on ``vneg``. One such device leaks 0.58 nA at
ff_hot, two in series 0.17 nA.

**Longer channels leaked more.** The long-channel threshold of the lv NMOS is
about 0.2 V, so a long switch on a held node leaked more than a minimum one,
and a long device with 1.62 V across its gate tunnelled nanoamperes. Held
nodes carry minimum devices only, and the bootstrap cascode is short.

**Gate tunnelling sets the floor of the hold leakage.** A minimum NMOS switch
with its gate at ``vneg`` and its drain at 1.0 V loses 2.4 pA at ff_hot, 1.6 pA
of it through the gate. The switch of a group node was reduced from 4:2:1 to
one minimum device per node, which halved the leakage of a group side (7.7
and 3.1 pA against 18.1 and 7.2 pA at ff_hot).

**The bootstrap link node overstressed its PMOS.** At the hold edge the kick
on ``link`` lifted it to the bus voltage plus 0.9 V while ``gate`` had already
fallen to ``vneg``, which put 1.99 V across XM6 and XM8 of the sampling switch
at ff_hot (switch bench). A minimum PMOS clamp (XM15, gate ``trk``) now holds
``link`` at VDD from the hold edge, and the cascode release device is 0.2 um
long instead of 0.4 um, because its channel charge pulled ``gate`` 30 mV below
``vneg`` at the track edge. The selector's link node put 1.91 V from gate to
channel on XM18 at ff_hot.

**A link clamp to VDD stalled the selector at ss_cold.** The same clamp in the
selector, gated by ``pos``, with shorter release devices, met the gate-channel
row but stopped the code bench at ss_cold with "timestep too small" at 49.4 us
and 55.0 us, 170 ns after the selector opened. A scratch copy of that selector,
not kept, showed why. The clamp turns on as ``pos`` falls, before the kick from
``pos_bar`` arrives, so ``link`` stays at VDD while ``top`` is still boosted.
The boosted ``top`` against the clamped ``link`` then
kept XM18 on, which held ``gate_nn`` up against the release. The kick on
``release_nn`` decayed first, ``gate_nn`` stalled part way down, and the release
latch (XM22, XM23, XR4) drifted until it snapped, at every opening. ngspice named the ``vneg`` well diode of
``xsel.xw1``, which was only the first device to fail its convergence test.

**A link follower in the selector met the gate-channel row, but not in
CI.** In a cut kept in the history (commit "Keep the selector's link follower
and return the sampling switches to grounded bodies"), each bootstrap has a
follower from ``link`` to ``top`` (XM46 and XM47 in the first one). The inner
device is gated by ``gate``, so it only conducts once the gate falls, and
``link`` then comes down with ``top`` and cannot turn the link PMOS on again.
The outer device is gated by ``level``, which a minimum PMOS from ``pos`` (gate
on ``bottom``) pulls up as soon as ``pos`` rises and down to a threshold above
``bottom`` when ``pos`` falls, so the follower is off for the closing kick.
Each selector bootstrap also sits in an isolated p-well on its ``bottom`` node
(four wells, 56 MOSFETs in the selector). Every selector device then saw at
most 1.644 V from gate to channel at ff_hot (switch bench), on XM5, whose gate
meets VDD. In a clean-clone CI run of that commit, which also carries the
top reset's wire estimates below, the droop bench at ff_hot and five of the six
code runs reached their end, but part 1 at ss_cold stopped at 220.26 us, naming
the selector's ``vneg`` well diode. That CI run was ended there, and the selector
is back at its first netlist. A shorter XM9 alone did not work in
scratch copies: the link still overstressed XM18 at 1 um, and from 0.7 um down
the switches no longer tracked full scale.

**Bootstrap wells in the sampling switches stopped two long runs.** A boosted
gate sits at the input plus VDD while the switch conducts, which puts up to
2.2 V across the oxide to a grounded body at ff_hot. With every boosted NMOS
of the sampling switches also in an isolated p-well on its bootstrap's
``bottom`` node (commit "Draft bootstrap wells in the switches with a link
follower in the selector"), both oxide rows passed at 1.644 V and the code
bench at tt gave 2.0 LSB in part 1, but part 1 at ss_cold stopped at 85.75 us,
on the falling clock edge that opens the top-plate short, and the droop run at
ff_hot stopped at 20.0 us, both naming the selector's ``vneg`` well diode.
In scratch copies each half alone ran both benches to their end, so the
sampling switches keep their grounded bodies. Both oxide rows stay open at 2.21 and 1.91 V (switch bench
at ff_hot).

**The selector's bootstraps latched on during a slow power-up.** With VDD and
VREF ramped together over 100 us and ``rst_n`` held low through the ramp, the
first two windows after reset converted to 633 for 960 and 381 for 64 at
ff_hot (power-up bench on the netlists before the fix). The selector's cross
pairs have no link clamp, and at a few hundred millivolts of supply each
``link`` settled low, where the weak 2 um XM9 could not hold it at ``top``.
XM8 then passed ``top`` to the gate, and the latched bootstraps fed current into
``vneg`` through their cascodes. The logic stops the rail clock in reset, so
nothing held ``vneg``, which reached +0.41 V, and the gates sat at 1.10 V with
both signs conducting. The rails could not pull ``vneg`` back after reset. The
benches missed it because a 1 us ramp kicks every ``link`` up through XC3.
Two first attempts failed in scratch runs of the core power-up deck at
ff_hot, not kept: a clamp of ``vneg`` to ground in reset alone, and a reset
device from each cascode to ``vneg``. In both the latched bootstraps held
``vneg`` above ground against the clamp and the gates stayed up. The logic now
drives ``rail_rst`` from reset until the first clock edge after it, which
``cs_core`` shifts to ``vneg``..VDD. It clamps ``vneg`` to ground in
``cs_hold_rails`` and pulls each selector cascode to ground through a stacked
0.5 um pair (XM45 to XM52), so the fight current stays off ``vneg``. The gates
then stay at ground, and once the supply passes a threshold XM9 lifts each
``link`` to ``top``. The same ramp now gives 958 for 960 and 66 for 64, with the
gates and ``vneg`` at -0.29 V before the first strobe (power-up bench, ff_hot).
In the core power-up runs outside CI, with 100 us and 1 ms ramps at tt,
ss_cold and ff_hot, the gates and ``vneg`` are within 51 uV of ground at reset
release and at ``vneg`` 20 us later.

**A wide link clamp stopped the selector at ss_cold.** A 0.5 um clamp on the
selector's link node absorbed the closing kick, and the bus stuck at 0.26 V.
A minimum clamp tracked.

**Held nodes leaked through 1.3 V of gate oxide.** A switch NMOS with its gate
at ``vneg`` lost 1.48 pA through its gate and 1.25 pA through its channel at
ff_hot with the node at 1.0 V (leakage bench). The group switch is now a stack:
one bus-side NMOS with the boosted gate, shared by the three nodes, and a
node-side NMOS per node whose gate (``node_gate``) is boosted while tracking
and pulled to ground through a cascode while holding. The node-side device
then sees at most 1.0 V across its oxide. The node-side NMOS of a switch now
leaks 0.90 pA at a node of 1.0 V and 0.41 pA at a node of 0 V.

**The bootstrap release latched.** The node that releases the boosted gate
could latch at ``vneg`` and keep the switch shut for the next strobe. A
300 kohm rhigh resistor now lets a kick capacitor win over the clamp, the
pull-up on the link node is 2 um long and the pull-down weak.

Plate drivers
-------------

**The level shifter did not flip at ss_cold.** The cross-coupled NMOS on
``vneg`` have 1.38 V of gate drive against 1.08 V on the pull-ups. Each pull-up
now takes its source from a request node and its gate from ground, so a
falling request first drags its node down and weakens the opposite NMOS.

**The whole channel ran at 52 s of CPU per simulated microsecond.** With a
level shifter in every one of the 62 plate drivers (22 MOSFETs each), the
channel had about 1,750 MOSFETs and needed 12 Newton iterations a time point.
A 36 us window took half an hour. The group bits and group off controls are
now shifted once, in 14 shared ``cs_level_shifter`` cells, and each driver is
a NOR, a NAND and its output pair (10 MOSFETs). The channel has about 1,100
MOSFETs, and a first run with stand-in rails took 2.7 iterations a point and
4 s per microsecond.

**The drivers set the simulation time, not the rails.** A scratch copy of
the code bench with the rails replaced by sources, not kept in the project,
ran the window hardly faster than the whole channel. The 62 plate drivers
held 620 of the 1,120 MOSFETs, with a NOR and a NAND in front of every output
pair, and six more level shifters served the group bits. ngspice also restarts
its time step after every breakpoint of a source, so even an idle clock cycle
costs tens of time points. The drivers now sit on shared level lines. Each of
the 20 bits has a buffer (``cs_bit_buffer``) that drives its line to VREF or
ground, the nodes that never hold are driven by their buffers directly, and
each group node joins its line through two stacked NMOS and two stacked PMOS
(``cs_plate_driver``) that only the group's off controls gate. While the group
holds, the node-side NMOS gate is at ground and the inner one at ``vneg``, the
node-side PMOS gate at VDD and the inner one at ``vpos``. The channel has about
850 MOSFETs, no driver has an isolated well, and a code part at tt takes
9.5 s of CPU per simulated microsecond (code bench), against 11.8 s in the
first build.

**A shared level line puts a full volt across the inner NMOS.** A held node at
0 V whose line sits at VREF leaks 1.22 pA through the inner NMOS (gate at
``vneg``, 1.0 V from drain to source) and the node-side one at ff_hot, and the
node-side PMOS loses 0.69 pA through its gate at VDD (leakage bench). A stacked
driver on ground and VREF (tried on a copy, 14 MOSFETs a driver) leaked less,
2.26 and 2.31 pA a node against 2.38 and 3.69 pA, but made the channel larger
again. The leakage bench gives 0.95 LSB per group in 360 us at ff_hot, and the
droop bench 0.70 LSB.

Hold rails
----------

**The regulated pump rails are not finished.** A first cut of the rails of the
revised plan, two regulated charge pumps from VDD with switched-capacitor sense
nodes and clocked comparators (103 MOSFETs), regulated at tt and ff_hot but not
at ss_cold, where ``vneg`` reached only -0.12 V and the run stopped at 58 us. At
tt it settled in 4.8 us but ``vneg`` sat 24 mV off its set point and the rails
drew 116 nW, and at ff_hot ``vpos`` sat 86 mV high. The startup bench alone took
8 to 11 minutes of CPU for 82 us. Its diode ladder for VCM drew 0.09 nA at tt,
which charges the 2 pF VCM capacitor in milliseconds. The draft is kept in the
history (commit "Draft regulated charge-pump hold rails"), and the channel
still uses the capacitive dividers of VREF below. Two findings of that work
carry over. A StrongARM that resolves within one time step of ngspice stays
at its balance point or decides wrongly under method=gear with the default
truncation tolerance and a maximum step of 1 ns or more, shown on a standalone
comparator with inputs of 0.2 to 5 mV. A weak tail with trtol=1 cured it. The
sense plates must return only after both comparators have decided, or the
decision follows the plate.

**The second cut of the pump rails stops ngspice at ff_hot.** A second cut
(136 MOSFETs, commit "Draft a second cut of the regulated hold rails") senses
each rail on a floating node tied by plates to VREF and to the rail, decides
with a PMOS-input StrongARM whose latch resolves within a few ns of the clock
edge, and fires one pump packet in the same high phase (a 2.5 pF flying
capacitor for ``vneg``, a 2.1 pF doubler from VDD for ``vpos``). In its start-up
bench it settled in 6.5 us at tt and 11.0 us at ss_cold, with ``vneg`` 8.6 and
3.8 mV and ``vpos`` 2.9 and 9.2 mV from their set points, 22 and 13 mV of
``vneg`` excursion in a conversion burst and 31 and 21 nW from VDD in windows
without a pump packet. Every ff_hot run stopped with "timestep too small"
about 1 ns after a clock edge, and its ready flag rose at the first edge after
power-up at tt, because the sense nodes are not reset before the first
decision. The first cut failed at ss_cold because the level shifter of its
``vneg`` pump switches never flipped there: a 0.6 um PMOS pull-up with 1.08 V of
gate drive lost to an unstacked minimum cross NMOS, so the transfer switch
stayed on while the clamp half conducted, and each packet returned into
``vneg``. The second cut stacks its cross pairs and sources the pull-ups from the
request nodes, as ``cs_level_shifter`` does.

**The first rails were too slow to start and too heavy.** Regulated pumps
with two clock dividers, resistor dividers and comparators (253 MOSFETs) took
about 70 us to reach 90 % of their final values, and ``vneg`` sat at +20 to
+50 mV for the first microseconds of a channel run.

**Clocked comparators made the rails too slow to simulate and too offset.** A
lean rewrite with one StrongARM per rail (51 MOSFETs) met the final values at
every corner, but its comparators moved the rails by more than 30 mV under the
kit's mismatch models, and its decisions every cycle made the whole channel
four times slower to simulate (16 s per microsecond). The rails are now
capacitive dividers of VREF with no comparator, so their set points are
ratios of MIM capacitors.

**A rail switch that closed before x moved shared charge with the rail.** In
the first divider, b joined ``vneg`` at ground a few ns before x fell, which
lifted ``vneg`` by about 80 mV after every falling edge. Every switch of b and
e now opens at the shifted clock edge, x moves 5 ns later, and the switch to
each rail closes only 150 ns after the edge through a second series device.

**Delay capacitors on the vneg side drained vneg.** A 25 fF delay capacitor on
each switch gate in the ``vneg`` domain dumped about 40 fC into ``vneg`` on
every edge, which moved it 35 mV off target. The delays were moved to the
VDD domain, where they charge from VDD and discharge to ground.

**The level shifter loads its own rails.** Each of its transitions dumps about
10 fC into ``vneg`` and takes a similar charge from ``vpos``, which moved both
rails by about 10 mV at no load. C1 and C3 are drawn 2 % over the ideal
ratios to cancel it.

Top plates and VCM
------------------

**VCM had no source.** The first top-reset cell held only switches, and the
``vcm`` net was driven by nothing. A 7:3 rhigh divider (100 nA) with 2 pF of MIM
set VCM to 0.3 VREF. The divider now runs from VDD (about 120 nA, VCM = 0.3 VDD),
so VREF carries the DAC charge alone and the power row reads the divider. It
draws more than the 10 nA of the plan, because an rhigh divider of 10 nA would
need about 62 mm of resistor and a diode ladder of that current cannot recharge
VCM between windows. The top plates return to VCM with almost
no common-mode charge, because the P and N start states of a group are
complementary, so the divider's 2.1 Mohm source is enough.

Simulation set-up
-----------------

**Time steps were capped at TSTEP.** Without a TMAX, ngspice takes at least
one point per TSTEP, which gave 500 points a microsecond. Every deck now
writes ``.tran TSTEP TSTOP 0 100n``.

**The whole channel has no usable operating point.** The DC solution took
minutes and often failed. Every bench starts from zero with ``uic``, the
supplies and VREF ramp up in 1 us, and the logic holds every switch off
through reset.

**Nets with no capacitance stopped ngspice.** The kit MOS model gave
"timestep too small" on nets between two devices with nothing else on them.
Every net of a block carries a wire estimate.

**Default tolerances misled settling and offset figures.** With the default
relative tolerance the comparator's offset read the truncation error of its
input ramp. The comparator bench sets ``reltol=1e-4``. The channel benches use
the default, which their code figures do not depend on.

**A smooth clock saved time points but broke the co-simulation.** A clock
made of a tanh of a sine with 2 ns edges has no breakpoints, and idle cycles
then took far fewer time points in a scratch run. The Icarus shim of d_cosim
reported "time reversal" in the same run, because ngspice rejected time points
after the logic had seen a clock edge. The bench clock stays a pulse source.

**Relaxing the truncation tolerance stopped the channel.** ngspice lowers
trtol from 7 to 1 for any circuit with XSPICE devices. Overriding it back to 7
in a scratch run stopped the channel with "timestep too small" at the first
strobe. The default stays.

**Long runs stop with "timestep too small".** Whole-channel and core runs
ended with "timestep too small" within a nanosecond of a clock or rail-clock
edge, and ngspice named the first diode of the netlist (an ``isolbox`` or
antenna diode) or the node ``vneg``. The name is only the first device that
failed its convergence test. Merging wells, a wire estimate on every net and
``rshunt=1e15`` (1 fA at 1 V) moved the stop but did not end it. The droop bench
now sets reltol=1e-4 and trtol=1, which carried it to its end at ff_hot. The
core power-up run at tt stopped at a rail-clock edge 2.75 us after reset
release with the default tolerances, and with reltol=1e-4 alone, with KLU or
with gmin=1e-11 added. It ran to its end with reltol=1e-4 and trtol=1. At
ss_cold that still stopped 6.75 us after release, and the run ended only once
the rail clock and reset edges came 1.1 ns after the clock edge, as the
channel's bridges place them. The deck now does both. With the
power-up reset in the selector, part 2 of the code bench at ss_cold stopped
at 235.003 us, on the edge that raises ``valid`` in its last window (CI run of
commit "Hold the hold rails and the sign selector's bootstraps off through
reset"). In scratch copies, not kept, KLU carried that part to its end but
stopped part 1 at 121.5 us, a single reset device in place of each stacked
pair stopped part 1 at 229.75 us, and 1 fF on the new stack nodes with KLU
stopped part 2 again at 235.003 us. With reltol=1e-4 all six parts ran to
their end, the five that CI had finished with the same codes, so the code
bench now sets it, at about twice the CPU. The
code bench at ss_cold stopped 170 ns after the selector opened with the
selector's clamps and shorter release devices (see the sampling switches
above).

**The weight runs stop inside a level-shifter flip.** Every weight sample
stops 0.6 ns into an edge of the top reset or the short, while the shifters of
``cs_top_reset`` flip. The shifter-flip bench (``bench/shifter_flip.sp``, a run
outside CI) toggles one group shifter and the top reset from ideal rails with
nothing else placed, and stops the same way at tt, at 74.5 us, on the falling
edge of the short. Scratch copies of it without the
shifter's ``isolbox`` stopped too, and ngspice then named the node ``vneg``, so
the well diode it usually names is not the cause. In those copies the floating
middle nodes of the stacked shifter devices sat beyond the rails at the last
accepted point, kicked there by gate coupling. KLU or the default solver,
reltol=1e-4, trtol=1, trap or gear, maxord=1, more Newton iterations, a larger
gmin or abstol, ``cshunt`` or a finer supply ramp each moved the stop to
another edge, and none removed it. ``cs_top_reset`` has no wire estimates at
all. With one on every net (commit "Add the runs outside CI to the records,
wire estimates to the top reset and a level-shifter flip bench"), one of two
weight samples (tt, KLU, reltol=1e-4, trtol=1) ran to its end, in 464 s of CPU,
with a largest group deviation of 0.033 %, while the other still stopped at
12.25 us, and the shifter-flip bench stopped at 49.4 us. The wire estimates
went out again with the link follower above, because the two were in CI
together. In the CI run of the present netlists 4 of the 30 weight samples
ran to their end, with largest group deviations of 0.065 to 0.107 %, and the
other 26 stopped between 6.25 and 27.25 us. The cause is open, and the group
weights are not measured.

Open findings
-------------

**The full-scale codes are 1 to 2 LSB short, and the comparator is the
likely cause.** The first build gave 958 for 960 and 66 for 64 at tt, a gain
that looked 0.45 % low. The gain bench compares one group's top-plate step
with the C5 step on the same top plates and gives -0.034 % at tt (schematic),
0.15 LSB at full scale, so the signal path is not the cause. Scratch runs on
the first build's blocks, not kept in the project, applied the ideal code to
the DAC and reached full scale, and stepped the SAR path with the comparator
on the top plates: the comparator then misjudged toward mid-code after a run
of the opposite decision, while a
longer DAC settling time and buffered comparator outputs changed no decision.
The tail node, which floats during reset, and the large input pair are the
next suspects. A bench that holds the comparator to this is not built yet. The
code bench gives 958 at tt and at ff_hot and 959 at ss_cold.

**Droop on the stacked devices.** The same hold on the present netlists and
the divider rails moves the group by 0.70 LSB (droop bench, ff_hot). Both nodes
of a side drift up by about 20 mV, so most of the leakage is common to the two
halves. The leakage bench lists every device on a held node at ff_hot (pA
drawn from the node, total with its channel, gate and junction parts):

.. list-table::
   :header-rows: 1

   * - Device on the held node
     - Node at 1.0 V, bus and line at 0 V
     - Node at 0 V, bus and line at 1.0 V
   * - First build: switch NMOS, gate at ``vneg``
     - 2.75 (1.25, 1.48, 0.02)
     - -1.23 (channel)
   * - First build: driver NMOS, gate at ``vneg``
     - 2.75 (1.25, 1.48, 0.02)
     - 0.02
   * - First build: driver PMOS, gate at ``vpos``
     - -0.08
     - -2.26 (-0.41, -0.73, -0.71)
   * - Switch node-side NMOS, gate at ground
     - 0.90 (0.31, 0.57, 0.02)
     - -0.41 (channel)
   * - Group switch node-side NMOS, gate at ground
     - 1.44 (0.85, 0.57, 0.02)
     - -1.22 (channel)
   * - Group switch node-side PMOS, gate at VDD
     - 0.04
     - -2.05 (-0.34, -0.69, -0.71)
   * - Node total, first build
     - 5.42
     - -3.48
   * - Node total, present
     - 2.38
     - -3.69

Gate tunnelling and junction current alone set a floor of about 0.36 LSB per
group in 360 us (6.9 pA a group), so the design target of 0.25 LSB is out of
reach with lv devices. A paced full-scale window at 20 kS/s adds up the droop
of eight groups and has not been run.
