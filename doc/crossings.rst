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
noise bench at the hot crossing. The run was made on 2026-12-21 at commit
21d92e4, with the core extracted from its layout.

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
     - 90.3
     - 0
     - 0.008 %
     - 9.8 us
     -
   * - tt_low_cold
     - 71.7
     - 0
     - 0.011 %
     - 9.8 us
     -
   * - ff_low_cold
     - 71.0
     - 0
     - 0.049 %
     - 9.8 us
     -
   * - ff_hot_low_wcs
     - 57.5
     - 0
     - 0.011 %
     - 9.8 us
     - 49.6 e (estimate)
   * - ss_cold_bcs
     - 69.9
     - 0
     - 0.012 %
     - 9.8 us
     -

Every block works at every crossing, and gain, function, testmode and noise
are met there. Settle misses at every crossing, as it does at four of the five
locked corners, for the cause given in doc/failures.rst, section 1.9. The miss
stands with the settle row in signoff/pending, so no crossing adds a row of its
own. The spread bench was not run at the crossings, because 30 samples at each
would add about 25 minutes to the record.
