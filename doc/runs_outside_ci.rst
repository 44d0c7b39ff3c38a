Runs outside CI
===============

CI holds every row of the specification at tt, ss_cold and ff_hot, on benches
short enough for its time limit. The runs in this guide take the channel
further: the block benches at corners whose supply, temperature or passives
are crossed, full-scale windows at both ends of the input common-mode range,
a last strobe that follows the one before after 50 us of idle selector, a
whole window paced at 20 kS/s, and the analog core powered up from slow supply
ramps. They are too long for CI, so you start them by
hand with make, and their figures are recorded here, failures included.

Every run simulated schematic netlists, because the unit array is not drawn
yet. The core power-up runs used the netlists that hold the rails and the
selector in reset, and every other run those of commit ``546a245``, which had
no rail reset. The runs add benches, stimuli and a configuration but change no
netlist. ``signoff sim`` ends each log with "Not a sign-off",
and no figure below signs a row off.

Running them
------------

Each target is one command. It writes the output of ``signoff sim`` to
``build/runs/TARGET.log``, and each run's deck, netlists and ngspice log to
``build/pre/TARGET/spec/BENCH/CORNER/``. ``JOBS`` sets how many single-thread
ngspice runs a target starts at once (2 unless you set it). A target fails
when one of its rows fails or gets no figure, and its log says which.

.. list-table::
   :header-rows: 1

   * - Target
     - Benches
     - Corners
     - CPU, measured
   * - ``make crossings``
     - startup, comparator, switch, leakage, gain
     - ss_hot, ff_cold, ff_hot_low, ss_cold_bcs, ff_hot_wcs
     - 23 min for 25 runs, 17 of them in gain
   * - ``make crossings_split``
     - switch
     - ss_cold_res_bcs, ss_cold_cap_bcs
     - under a minute for 2 runs
   * - ``make shifter_flip``
     - shifter_flip
     - tt
     - about a minute
   * - ``make crossing_channel``
     - code (part 1), droop
     - ff_hot_low
     - 39 min (code 1,774 s, droop 553 s)
   * - ``make common_mode_ends``
     - common_mode_low, common_mode_high
     - ff_hot, ss_cold
     - 15 to 17 min a run that ends
   * - ``make common_mode_high_tight``
     - common_mode_high at reltol=1e-4
     - ff_hot
     - 33 min
   * - ``make common_mode_middle``
     - common_mode_mid
     - ff_hot, ss_cold
     - 15 to 19 min a run
   * - ``make strobes_50us``
     - strobes
     - ff_hot
     - 23 min
   * - ``make paced_window``
     - paced
     - ff_hot
     - 34 min
   * - ``make powerup_core``
     - powerup_core, 100 us and 1 ms ramps
     - tt, ss_cold, ff_hot
     - 33 min with ``JOBS=6`` (250 to 270 s a 100 us run, 1,550 to
       1,630 s a 1 ms run)

The configuration is ``runs/outside_ci.toml``. It is kept out of
``signoff/`` so that CI does not run it. It copies the corners of the
specification limits, adds the crossed corners, and carries rows with the
limits of the specification rows that the runs stand for, at the corners of
these runs. ``signoff sim`` therefore prints every figure against its limit,
and ``build/pre/TARGET/spec/table.md`` holds the same table.

The channel benches use the windows files in ``tests/cases/``. ``make
stimulus`` turns them into the stimuli in ``bench/`` with
``scripts/code_stimulus.tcl``, and ``scripts/code_post.tcl`` compares each
code with its ideal after the run. The first window after reset is always
discarded. Two options of the stimulus generator serve these runs:

- ``-common-mode VOLTS`` sets the input common mode (0.50 V unless given,
  0.3 to 0.7 V accepted). The code bench and every CI bench run at 0.50 V.
- A sixth field on a window line gives the clock cycles from the seventh
  strobe to the eighth, so a window can idle before its last strobe alone.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

The HBT corner follows the resistors and capacitors, and the channel uses no
HBT. VREF is 1.0 V everywhere.

Crossed corners
---------------

``make crossings`` runs the shortest bench of each block at the five crossed
corners. The hold rails are judged by the startup bench, the comparator by its
offset ramp at nominal matching, the switches by the oxide bench, the held
nodes by the leakage bench and the signal path by the gain bench. Each figure
is held to the row that carries it at the regular corners.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - startup (100 us)
     - 5.22
     - 5.09
     - 5.10
     - 5.18
     - 5.11
   * - startup_vneg (30 mV)
     - 6.0
     - 10.1
     - 26.4
     - 7.7
     - 24.4
   * - startup_vpos (30 mV)
     - 4.1
     - 3.6
     - 28.0
     - 4.7
     - 22.7
   * - comparator_offset_mean (+-1 mV)
     - -0.05
     - -0.05
     - -0.05
     - 0.05
     - 0.05
   * - switch_oxide (1.65 V)
     - 2.10, fails
     - 2.25, fails
     - 2.01, fails
     - no figure, fails
     - 2.23, fails
   * - switch_gate_channel (1.65 V)
     - 1.62
     - 1.87, fails
     - 1.654, fails
     - no figure, fails
     - 2.06, fails
   * - hold_leakage (1.5 LSB)
     - 0.13
     - 0.10
     - 0.96
     - 0.006
     - 0.95
   * - gain_error (+-0.045 %)
     - stopped, fails
     - -0.019
     - -0.053, fails
     - -39.2, fails
     - 0.015

The startup, comparator_offset_mean and hold_leakage rows hold at every
crossed corner. The rails come closest to their limits at ff_hot_low (vneg
26.4 mV and vpos 28.0 mV off target). The comparator decides in 3.6 ns
(ff_cold) to 8.0 ns (ss_hot), which no row holds. The leakage bench gives
0.96 LSB per group at ff, 1.08 V, 85 C, the crossing that the design review
names for driver leakage (case R5), against the 0.95 LSB at ff_hot in the
README's results.

Four results need work in the blocks:

- **The switches stop at ss_cold_bcs.** Both group nodes stay at 0.30 V
  through the full-scale strobes, so the bench prints no oxide figure. At
  ss_cold the same bench tracks both signs, and it stops again when only the
  resistors or only the capacitors are taken to bcs (runs ``ss_cold_res_bcs``
  and ``ss_cold_cap_bcs`` below). The gain bench shows the same failure at
  ss_cold_bcs: the group samples 0.11 V of the +0.5 V step and the full
  -0.5 V step, so its gain is 39 % low.
- **The oxide rows fail at every crossed corner**, as they do at ff_hot
  (1.91 V and 2.21 V in the README's results, both pending). The largest
  gate-to-body voltage is on the selector's input device ``xsel.xm37``
  (``xsel.xm7`` at ff_cold and ff_hot_low). The largest gate-to-channel
  voltage is on ``xsel.xm18``, whose gate is the selector's link node, at
  every corner, and it reaches 2.06 V at ff_hot_wcs. The bench prints no
  drain-to-source voltage.
- **The gain error leaves the 0.045 % band at ff_hot_low** (-0.053 %). The
  row is held at tt alone.
- **The gain bench stops at ss_hot**, at 23.3 us with "timestep too small" at
  the selector's well diode ``xsel.xw1.xdpwdnw``. It stops the same way at the
  regular ss_cold (25.3 us), so the crossing does not cause it.

Reference runs, started by hand:

.. code-block:: text

   signoff sim runs/outside_ci.toml switch gain --corner ss_cold --samples 0 -j 2 \
       --out build/pre/reference_ss_cold > build/runs/reference_ss_cold.log 2>&1

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Verdict
   * - switch at ss_cold
     - oxide 2.10 V, gate to channel 1.51 V, both signs tracked
     - switch_oxide fails, switch_gate_channel holds
   * - gain at ss_cold
     - stopped at 25.3 us, "timestep too small" at ``xsel.xw1.xdpwdnw``
     - fails, no figure
   * - switch at ss_cold_res_bcs (ss, 1.08 V, -40 C, res bcs, cap wcs)
     - the switches did not track, no figure
     - fails
   * - switch at ss_cold_cap_bcs (ss, 1.08 V, -40 C, res wcs, cap bcs)
     - the switches did not track, no figure
     - fails

``make crossings_split`` runs the switch bench at the two split corners,
which ``runs/outside_ci.toml`` defines.

Channel at ff, 1.08 V, 85 C
---------------------------

The design review asks for the droop bench and a full-scale window at ff,
1.08 V, 85 C (case R5). ``make crossing_channel`` runs the droop bench (one
group held 360 us) and part 1 of the code bench, whose windows include
positive full scale, at ff_hot_low.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Row (limit)
     - Verdict
     - CPU
   * - droop
     - 0.76 LSB (0.70 LSB at ff_hot in the README)
     - droop (1.5 LSB)
     - holds
     - 553 s
   * - code, part 1
     - 2.0 LSB, full_scale_positive at 958 for 960
     - code_corners (3 LSB)
     - holds
     - 1,774 s

Both hold at ff, 1.08 V, 85 C. The five judged windows of part 1 give the
same worst window and error as at tt in the README's results.

Input common-mode ends
----------------------

The input common mode is the level around which the stimulus generator
writes the input sources ``VINP`` and ``VINN``, and no deck sets it. ``make
common_mode_ends`` runs ``tests/cases/common_mode_windows.txt`` at 0.45 V
and 0.55 V. After the discarded window come two full-scale windows at bench
pacing: s = +0.9 V with every input at +0.9 V and every coefficient +1
(ideal 915.2), and s = -0.9 V with inputs and coefficients of alternating
sign (ideal 108.8). At 0.55 V the positive input reaches 1.0 V. ``make
common_mode_middle`` runs the same windows at 0.50 V as the reference. Each
figure is the worst code error of the two windows, held to the 3 LSB of
``code_corners``.

.. list-table::
   :header-rows: 1

   * - Common mode
     - Corner
     - Codes (ideal 915.2, 108.8)
     - Worst error
     - Verdict
     - CPU
   * - 0.45 V
     - ff_hot
     - 913, 111
     - 2.2 LSB
     - holds
     - 899 s
   * - 0.45 V
     - ss_cold
     - 915, 110
     - 1.2 LSB
     - holds
     - 963 s
   * - 0.50 V
     - ff_hot
     - 913, 111
     - 2.2 LSB
     - holds
     - 893 s
   * - 0.50 V
     - ss_cold
     - 914, 110
     - 1.2 LSB
     - holds
     - 1,142 s
   * - 0.55 V
     - ff_hot
     - stopped at 85.5 us, no code
     - none
     - fails
     - 614 s
   * - 0.55 V, reltol=1e-4
     - ff_hot
     - 913, 111
     - 2.2 LSB
     - holds
     - 2,007 s
   * - 0.55 V
     - ss_cold
     - 914, 110
     - 1.2 LSB
     - holds
     - 989 s

The 0.55 V run at ff_hot stopped during the conversion of the positive
window with "timestep too small" at the selector's well diode
``xdut.xcore.xsel.xw1.xdpwdnw``. ``make common_mode_high_tight`` repeats it
with reltol=1e-4 (``bench/common_mode_high_tight.sp``). That run ended at
2.2 times the CPU of the 0.50 V run and gave the same codes as 0.50 V. Every
common-mode run that ended holds ``code_corners``, and no code moves by more
than 1 LSB against 0.50 V at the same corner.

Strobes 50 us apart
-------------------

The sign selector closes for each track cycle alone, so every strobe rebuilds
its bootstrap. ``make strobes_50us`` checks that a group still samples the
right value when the selector has been idle for 50 us at ff_hot.
``tests/cases/strobes_windows.txt`` holds two judged windows whose first seven
strobes come 8 cycles apart and whose last strobe comes 100 cycles after the
seventh. In the first window the last strobe brings -0.9 V after +0.9 V with
the same coefficient, and in the second it keeps -0.9 V but flips the
coefficient. A selector that passed the stale bus would give about 814 and
310.

.. list-table::
   :header-rows: 1

   * - Window
     - Code
     - Ideal
     - Error
   * - idle_new_input
     - 712
     - 713.6
     - -1.6 LSB
   * - idle_new_coefficient
     - 411
     - 411.2
     - -0.2 LSB

Both windows hold the 3 LSB of ``code_corners``, and neither code is near
its stale value, so the selector samples the new value after 50 us of idle.
The run took 1,386 s of analysis time for 220 us.

Paced window
------------

At 20 kS/s the eight groups of a window are held from their own strobes until
the conversion, so the droop of all eight adds up. ``make paced_window`` runs
``tests/cases/paced_windows.txt`` at ff_hot: after the discarded window, one
window with every input at +0.9 V, every coefficient +1 and strobes 100 cycles
(50 us) apart, about 414 us of simulated time in all.

.. list-table::
   :header-rows: 1

   * - Window
     - Code
     - Ideal
     - Error
     - Verdict
   * - paced, s = +0.9 V
     - 911
     - 915.2
     - -4.2 LSB
     - fails code_corners (3 LSB)

The run took 2,040 s of analysis time, 4.9 s per simulated microsecond
against the code bench's 9.5 s, since the channel is idle between strobes.
The same window at bench pacing gives 913 at ff_hot (common-mode middle run),
so pacing moves the code by 2 LSB, and the other 2.2 LSB are already there at
bench pacing.

Core power-up
-------------

``make powerup_core`` runs ``bench/powerup_core.sp``: ``cs_core`` alone, with
VDD and VREF ramped together over 100 us or 1 ms, the logic's levels following
VDD, every control at its reset value and ``rail_rst`` high until 3.5 us after
the ramp ends. The inputs sit at 0.50 V behind 1 kohm with 1 pF at each pin.
It prints ``vneg`` and the four selector gates at reset release, 3.25 us after
the ramp, and 20 us later, after the rails have started. It has no row, because the power-up
bench in CI holds the codes after such a ramp at ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner, ramp
     - ``vneg`` at release
     - Gates at release
     - ``vneg`` 20 us later
     - Gates 20 us later
   * - tt, 100 us
     - 2.1 uV
     - 0.5 uV
     - -303.7 mV
     - -303.7 mV
   * - tt, 1 ms
     - 2.0 uV
     - 0.5 uV
     - -303.7 mV
     - -303.7 mV
   * - ss_cold, 100 us
     - 1.0 uV
     - 0.1 uV
     - -297.4 mV
     - -297.4 mV
   * - ss_cold, 1 ms
     - 0.9 uV
     - 0.1 uV
     - -297.4 mV
     - -297.4 mV
   * - ff_hot, 100 us
     - 50.9 uV
     - 12.3 uV
     - -299.5 mV
     - -299.5 mV
   * - ff_hot, 1 ms
     - 50.9 uV
     - 12.3 uV
     - -299.5 mV
     - -299.5 mV

All four gates of a run agree to the digits shown. The gates are at ground
when reset is released and follow ``vneg`` once the rails run, so every
selector switch is off before the first strobe.

Level-shifter flip
------------------

``make shifter_flip`` runs ``bench/shifter_flip.sp`` at tt: one group level
shifter and ``cs_top_reset`` toggled from ideal rails, with plain capacitors
for the top plates and nothing else placed. It reproduces the "timestep too
small" stops of the weight bench without the array, the switches and the
logic. Its row ``shifter_flip_end`` asks for the full 200 us.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Verdict
   * - shifter_flip at tt
     - stopped at 74.5 us, on the falling edge of the short, naming the
       shifter's well diode
     - fails, no figure

Record
------

Each run used the benches, stimuli and configuration of the commit below,
and the netlists of ``546a245``. The window decks later moved their common part into
``bench/channel_window.sp``. For common_mode_low, common_mode_high_tight and
paced, the decks that ``signoff sim`` wrote were compared with those of the
runs and hold the same cards; the other three were not compared.

.. list-table::
   :header-rows: 1

   * - Run
     - Folder under ``build/pre``
     - Commit
   * - crossings
     - ``crossings``
     - ``8fac72d``
   * - switch and gain at ss_cold
     - ``reference_ss_cold``
     - ``8fac72d``
   * - switch at the split corners
     - ``crossings_split``
     - the commit that adds ``make crossings_split``
   * - channel at ff_hot_low
     - ``crossing_channel``
     - ``07b45ad``
   * - common-mode ends
     - ``common_mode_ends``
     - ``4f8337d``
   * - 0.55 V at reltol=1e-4
     - ``common_mode_high_tight``
     - ``07b45ad``
   * - common-mode middle
     - ``common_mode_middle``
     - ``d1c39ce``
   * - strobes 50 us apart
     - ``strobes_50us``
     - ``d1c39ce``
   * - paced window
     - ``paced_window``
     - ``e1ba785``
   * - core power-up
     - ``powerup_core``
     - the commit that adds ``make powerup_core``
   * - shifter flip
     - ``shifter_flip``
     - the commit that returns the selector and the top reset to the netlists
       of ``546a245``
