cssar datasheet
===============

cssar converts the signed sum of eight strobed differential samples into one
10-bit code. Each sample is taken on a hold group of its own, and strobes must
be at least eight clock cycles apart. The code errors below hold for strobes
eight cycles apart. A full-scale window strobed at 20 kS/s misses the 3 LSB of
the specification at ff_hot, because the droop of the eight groups adds up.
``valid`` rises on the 14th rising edge after the edge that takes the eighth
strobe.

Transfer
--------

.. code-block:: text

   code = round(512 + 448 s / VREF)
   s    = (1/8) * sum_k A_k * x_k,   x_k = v(inp) - v(inn) at strobe k

With ``|x_k| <= 1.0 V`` the code stays between 64 and 960. The factor 448/512
is the array's nominal gain, 56 group units over 64 unit equivalents, and the
SAR rounds because the P half's l0 adds half a code step during acquisition.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - VREF, from a low-impedance reference
     -
     - 1.0
     -
     - V
   * - Clock
     -
     - 2
     -
     - MHz
   * - Input common mode
     - 0.45
     - 0.50
     - 0.55
     - V
   * - Differential input, each sample
     - -1.0
     -
     - 1.0
     - V
   * - Strobe spacing
     - 8
     -
     -
     - cycles

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - analog in
     - differential input, sampled on the rising edge that ends a track cycle
   * - ``vref``
     - analog in
     - 1.0 V reference of the DAC and of the hold rails
   * - ``clk``
     - in
     - 2 MHz clock
   * - ``rst_n``
     - in
     - asynchronous reset, low active; may be held low through the supply
       ramp, during which the hold rails and the sign selector are held off
   * - ``sample``
     - in
     - one-cycle strobe from the core, taken on a rising edge
   * - ``coef``
     - in
     - coefficient of the strobe, 1 for +1 and 0 for -1
   * - ``code[9:0]``
     - out
     - result register, updated when ``valid`` rises
   * - ``valid``
     - out
     - high for one cycle when a new code is in the register
   * - ``busy``
     - out
     - high while a strobe or a conversion is in progress, and for 32 cycles
       after reset while the hold rails settle
   * - ``slot[2:0]``
     - out
     - hold group that takes the next strobe
   * - ``overrun``
     - out
     - sticky flag, set by a strobe while ``busy``; cleared by reset
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V analog supply, shared with the core logic, and ground

Timing
------

A strobe is accepted on the rising edge where ``sample`` is high and ``busy``
is low. The group in ``slot`` is then taken off its drivers, the sign selector
closes on the falling edge, and the group tracks the selected input for one
cycle. The next rising edge holds it, and ``slot`` advances. A strobe while
``busy`` is ignored and sets ``overrun``.

The rising edge after the one that takes the eighth strobe starts its track
cycle, and the next one holds the group. The top-plate reset opens on the
following rising edge and the P-N short on the falling edge after it, the
bottom plates move to the start state on the next rising edge, and ten bit
cycles follow with the comparator deciding on each falling edge. The rising
edge that ends the last bit cycle, the 14th after the edge that takes the
eighth strobe, copies the result into ``code``, raises ``valid`` and returns
the array to its acquisition state. Read ``code`` while ``valid`` is high,
because before that edge it still holds the previous result.

Benches space strobes eight cycles apart and start a new window 16 cycles
after the eighth strobe, which makes a window 36 us long. The product strobes
at 20 kS/s, 100 cycles apart, which gives one code every 400 us.

Performance
-----------

The figures come from schematic simulations of the whole channel, with the
unit array not yet drawn. Each names the bench and corner that made it.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Figure
     - Run
   * - Code error against round(512 + 448 s/VREF), ten windows, strobes 8
       cycles apart
     - 2.0 LSB
     - code bench, tt
   * - Code error, ten windows, strobes 8 cycles apart
     - 2.2 LSB
     - code bench, ff_hot
   * - Code error, five windows of part 1, strobes 8 cycles apart
     - 1.0 LSB
     - code bench, ss_cold
   * - Code error, one full-scale window strobed at 20 kS/s (100 cycles
       apart), s = +0.9 V
     - 4.2 LSB (911 for 915.2), fails the 3 LSB of the specification
     - ``make paced_window``, ff_hot
   * - Code error of the first two windows after a 100 us ramp of VDD and
       VREF with ``rst_n`` low through it, full scale of both signs
     - 2.0 LSB (958 for 960, 66 for 64)
     - power-up bench, ff_hot
   * - Code shift with 20 mV of 1 MHz ripple on VDD
     - 0 LSB, ripple edges on the clock's falling edges
     - ripple bench, tt and ss_cold
   * - Droop of one group held 360 us, referred to the code
     - 0.70 LSB
     - droop bench, ff_hot
   * - Signal path against the DAC
     - -0.034 %
     - gain bench, tt
   * - Analog power from VDD at 20 kS/s
     - 0.33 uW
     - power bench, tt
   * - Power from VREF at 20 kS/s
     - 2.74 uW
     - power bench, tt
   * - Hold-rail settling after reset
     - 5.1 to 5.3 us
     - startup bench, tt, ss_cold and ff_hot
   * - Comparator offset under mismatch
     - mean -0.08 mV, sigma 1.27 mV
     - comparator bench, tt, 30 seeds, CI
   * - Comparator decision time
     - 5.3 ns
     - comparator bench, tt

The full-scale codes fall 1 to 2 LSB short, because the comparator misjudges
its last decisions near full scale. The hold rails are capacitive dividers of
VREF, which draw about 2.7 uW from the reference. The group weights under
mismatch are not yet measured, because the weight runs stop early in ngspice.
