CPU budget
==========

The whole channel has about 1,120 MOSFETs, 180 MIM capacitors and the control
logic in Icarus through d_cosim. A PSP MOSFET of the kit costs about 13 us of
CPU per Newton iteration, so the device count and the number of time points
set every run time. The channel takes about 200 time points per simulated
microsecond and about 3 Newton iterations per point.

Measured run times
------------------

The figures below are the ngspice analysis times of single-thread runs on this
machine, from ``signoff sim`` of the committed benches on the schematic
netlists, one run per core.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
   * - code, one part at tt (five windows)
     - 200 us
     - 2,364 s (11.8 s per us)
   * - code, one part at ff_hot
     - 200 us
     - 2,330 to 2,381 s
   * - ripple at tt
     - 200 us
     - 2,365 s
   * - power at tt
     - 109 us
     - 1,187 s
   * - startup, hold rails alone
     - 30 us
     - about 30 s
   * - comparator, one sample
     - 82 us
     - about 60 s

One 36 us window at tt therefore costs about 7.1 minutes, against 2.3
minutes in the plan, a factor of 3.1.

CI table
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU estimate
   * - code
     - 6 (two parts at tt, ss_cold and ff_hot)
     - 40 min a run
   * - ripple
     - 2 (tt, ss_cold)
     - 40 min a run
   * - power
     - 1 (tt)
     - 20 min
   * - droop
     - 1 (ff_hot)
     - 30 min once it completes
   * - weight
     - 30 samples at tt
     - 9 min a sample
   * - startup
     - 3, and 3 more for the planted fault
     - 0.5 min a run
   * - comparator
     - 30 samples at tt
     - 1 min a sample

With every bench completing, CI needs about 680 CPU-minutes, about 85 minutes
on 8 cores, and the longest single run is about 40 minutes. The droop run and
the ss_cold ripple run and the weight samples stop early today (see
``doc/design_notes.rst``), which leaves about 390 CPU-minutes.
