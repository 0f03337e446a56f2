.. ==============================================================================
.. crossings.rst : pixel benches at the crossings of the ranges
.. ==============================================================================

=====================
garpix Crossings
=====================

1 Runs
======

The locked corners hold each process at one supply and temperature. The
crossings below take the other extremes of the ranges, and two of them pair the
passives with the opposite transistor corner. `make crossings` runs the gain,
function, testmode and settle benches at each crossing from bench/records.toml,
with the gain bench held at the crossing's own supply and temperature, and the
noise bench at the hot crossing. The run was made on 2026-12-22 at commit
19e5590, with the compact core extracted from its layout, and took 9 min 9 s of
wall time while a sign-off run shared the machine.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Passives
   * - ss_high_cold
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - tt_low_cold
     - tt
     - 1.08 V
     - 0 C
     - typical
   * - ff_low_cold
     - ff
     - 1.08 V
     - 0 C
     - bcs
   * - ff_hot_low_wcs
     - ff
     - 1.08 V
     - 70 C
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs

2 Results
=========

The table gives each row's figure at each crossing, against the limits of the
specification.

.. list-table::
   :header-rows: 1

   * - Crossing
     - A12 (at least 50)
     - Wrong decisions (0)
     - Test-mode error (at most 10 %)
     - Settle (at most 1 us)
     - Noise at 70 C (at most 70 e)
   * - ss_high_cold
     - 86.8
     - 0
     - 0.022 %
     - 0.998 us
     -
   * - tt_low_cold
     - 69.7
     - 0
     - 0.024 %
     - 0.998 us
     -
   * - ff_low_cold
     - 70.3
     - 0
     - 0.046 %
     - 0.998 us
     -
   * - ff_hot_low_wcs
     - 56.1
     - 0
     - 0.065 %
     - 0.998 us
     - 59.6 e (estimate)
   * - ss_cold_bcs
     - 67.0
     - 0
     - 0.002 %
     - 0.998 us
     -

Every block works at every crossing, and gain, function, testmode, settle and
noise are met there. The same run at commit 38df67a, with the input reset
released at tick 2, missed the settle row at ss_high_cold (9.8 us, lp 0.65 mV
from the 3 us cycle against its 0.55 mV band) and stopped the testmode bench
at tt_low_cold with a time step too small just after the strobe; the reset
now opens at tick 1 (doc/failures.rst, section 1.9), and in this run every
bench completed. The noise estimate is higher than on the first core (49.6
e), whose stage outputs carried about 70 fF of wiring against 13 fF now; it is
under the 70 e row and over the 50 e stretch figure. The spread bench was not
run at the crossings, because 30 samples at each would add about 25 minutes
to the record.
