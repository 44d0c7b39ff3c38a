CPU budget
==========

The whole channel has about 880 MOSFETs, 180 MIM capacitors and the control
logic in Icarus through d_cosim. A PSP MOSFET of the kit costs about 13 us of
CPU per Newton iteration, so the device count and the number of time points
set every run time. ngspice restarts its time step at every breakpoint of a
source, so each clock edge costs tens of time points even when nothing moves.

Measured run times
------------------

The figures are the ngspice analysis times of single-thread runs on this
machine, from the clean-clone CI run of the committed benches on the schematic
netlists, with eight runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
   * - code, one part at tt (six windows), reltol=1e-4 (pre-run, not from CI)
     - 236 us
     - 2,239 and 2,271 s (9.5 s per us)
   * - code, one part at ss_cold or ff_hot, reltol=1e-4 (pre-run, not from CI)
     - 236 us
     - 2,210 to 2,423 s
   * - ripple at tt and ss_cold
     - two windows twice
     - 1,531 and 1,429 s
   * - power at tt
     - one window and an idle stretch
     - 706 s
   * - droop at ff_hot, array side of one group
     - 380 us
     - 497 s
   * - gain at tt
     - 27 us
     - 212 s
   * - weight, one sample at tt
     - 36 us, or less where it stops
     - 31 to 367 s (336 to 367 s for the 4 samples that end)
   * - powerup at ff_hot (pre-run, not from CI)
     - 195 us, of which 100 us of supply ramp in reset
     - 549 s
   * - startup, hold rails alone
     - 30 us
     - about 12 s
   * - switch bench at ff_hot
     - 8 us
     - about 9 s
   * - leakage bench at ff_hot (operating point)
     -
     - about 2 s

Without reltol=1e-4 the code parts took 1,068 to 1,144 s (4.5 to 4.8 s per
us) in the CI run of commit ``5913048`` and 1,682 to 1,788 s in that of
``0355fe1``, so the figure moves with the load on the machine, and
reltol=1e-4 about doubles it. The first build took 11.8 s per simulated microsecond at tt. The drivers on
level lines removed about 270 MOSFETs, and the stacked sampling switches added
some back. The plan's aim of 4 s per microsecond is not reached.

CI table
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU estimate
   * - code
     - 6 (two parts at tt, ss_cold and ff_hot)
     - 37 to 41 min a run
   * - ripple
     - 2 (tt, ss_cold)
     - 24 to 26 min a run
   * - power
     - 1 (tt)
     - 12 min
   * - powerup
     - 1 (ff_hot)
     - 10 min
   * - droop
     - 1 (ff_hot)
     - 8 min
   * - weight
     - 30 samples at tt
     - 0.5 to 6 min a sample while most runs stop early
   * - gain
     - 1 (tt)
     - 5 min
   * - startup
     - 3, and 3 more for the planted fault
     - 0.2 min a run
   * - switch, leakage
     - 1 each (ff_hot)
     - under 0.2 min
   * - comparator
     - 30 samples at tt
     - 1 min a sample

That is about 420 CPU-minutes. The clean-clone CI run of commit ``0355fe1``,
before the power-up bench, took 56 minutes on 8 cores (``signoff run`` 3,339 s
of it): the six code runs went
first, and the two ripple runs started only after them. It misses the aim of
30 minutes on 8 cores and would take about 2.9 hours on a machine with 2
cores, past the CI limit.
