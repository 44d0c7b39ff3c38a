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
vectors of 28 and 29 bits, which the instance in ``ip/cs_channel.spice``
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

Hold rails
----------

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
``vcm`` net was driven by nothing. A 7:3 rhigh divider from VREF (100 nA) with
2 pF of MIM now sets VCM to 0.3 VREF. The top plates return to VCM with almost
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

**Long runs stop with "timestep too small".** Whole-channel and core runs
ended with "timestep too small" within a nanosecond of a clock or rail-clock
edge, at 4, 9, 11, 13, 20, 27 or 157 us, and ngspice named the first diode of
the netlist (an ``isolbox`` or antenna diode of the sign selector) or the node
``vref``. Merging the private wells of the cascodes into the ``vneg`` well, a
wire estimate on every net and ``rshunt=1e15`` (1 fA at 1 V) moved the stop
but did not end it. Leaving out the well diodes, the antenna diodes, or the
rhigh VCM divider, each tried on a copy of the droop run at ff_hot, only moved
the stop to a later edge, and ``itl4=100`` did not help. The cause is open.
The droop bench, the ripple bench at ss_cold and every mismatch sample of the
weight bench stop this way today, so their rows are on the pending list. The
weight bench with nominal matching completes.

Open findings
-------------

**The full-scale codes are 2 LSB short.** With stand-in rails at tt, part 1
gave 244, 958, 512, 572 and 423 against 243.2, 960.0, 512.0, 572.5 and 422.4,
and part 2 gave 780, 66, 568, 527 and 342 against 780.8, 64.0, 568.0, 527.5 and
341.2. The error follows the sum, a gain about 0.45 % low, and its cause has
not been found. The sampling-switch charge injection, the bridge parasitic and
the settling of the top plates were each estimated at under 0.1 %.

**Droop, first measurement.** Group 0 held 360 us at +FS with the bus at -FS,
ff_hot, schematic array, with stand-in rails at -0.25 V and VREF + 0.35 V: the
P nodes at 1.0 V lost 20, 27 and 40 mV (m5, m4, m3), about 12, 8 and 6 pA,
and the group moved by 1.15 LSB. This meets the droop row of 1.5 LSB, but not
the stretch of 1.0 LSB or the design target of 0.2 LSB. Each held node carries
a minimum NMOS switch and the driver's output pair. Which of them leaks most
was not measured.
