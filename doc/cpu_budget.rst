CPU budget
==========

The whole channel has about 850 MOSFETs, 180 MIM capacitors and the control
logic in Icarus through d_cosim. A PSP MOSFET of the kit costs about 13 us of
CPU per Newton iteration, so the device count and the number of time points
set every run time. ngspice restarts its time step at every breakpoint of a
source, so each clock edge costs tens of time points even when nothing moves.

Measured run times
------------------

The figures are the ngspice analysis times of single-thread runs on this
machine, from ``signoff sim`` of the committed benches on the schematic
netlists, with eight runs sharing the eight cores.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
   * - code, one part at tt (six windows)
     - 236 us
     - 2,227 to 2,241 s (9.5 s per us)
   * - code, one part at ff_hot
     - 236 us
     - 2,274 to 2,289 s
   * - droop at ff_hot, array side of one group
     - 380 us
     - 773 s
   * - gain at tt
     - 27 us
     - 275 s
   * - startup, hold rails alone
     - 30 us
     - about 12 s
   * - switch bench at ff_hot
     - 8 us
     - about 9 s
   * - leakage bench at ff_hot (operating point)
     -
     - about 2 s

The first build took 11.8 s per simulated microsecond at tt. The drivers on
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
     - 38 min a run
   * - ripple
     - 2 (tt, ss_cold)
     - 33 min a run
   * - power
     - 1 (tt)
     - 18 min
   * - droop
     - 1 (ff_hot)
     - 13 min
   * - weight
     - 30 samples at tt
     - 1 to 2 min a sample while the runs stop early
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

That is about 410 CPU-minutes. The CI run of a clean clone took 70 minutes on
8 cores (``signoff run`` 4,184 s of it), because the six code runs of about
38 minutes went first and the two ripple runs started only after them. It
misses the aim of 30 minutes on 8 cores and would take about 3.5 hours on a
machine with 2 cores, past the CI limit.
