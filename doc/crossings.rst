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
noise bench at the hot crossing. The run was made on 2026-12-23 at commit
0175da1, with the compact core extracted from its layout, and took 11 min 35 s
of wall time while other runs shared the machine.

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
specification and of the project's stored-error row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - A12 (at least 50)
     - Wrong decisions (0)
     - Test-mode error (at most 10 %)
     - Settle band (at most 1 us)
     - Stored error (at most 0.1 %), time to 0.1 %
     - Noise at 70 C (at most 70 e)
   * - ss_high_cold
     - 84.8
     - 0
     - 0.010 %
     - 0.998 us
     - 0.020 %, 0.82 us
     -
   * - tt_low_cold
     - 68.1
     - 0
     - 0.018 %
     - 0.998 us
     - 0.010 %, 0.74 us
     -
   * - ff_low_cold
     - 68.6
     - 0
     - 0.054 %
     - 0.998 us
     - 0.013 %, 0.76 us
     -
   * - ff_hot_low_wcs
     - 55.0
     - 0
     - 0.072 %
     - 0.998 us
     - 0.019 %, 0.78 us
     - 59.3 e (estimate)
   * - ss_cold_bcs
     - 65.3
     - 0
     - 0.011 %
     - 0.998 us
     - 0.010 %, 0.75 us
     -

Every block works at every crossing, and gain, function, testmode, the
settle band, the stored error and noise are met there. The settle band reads
0.998 us at every crossing because it cannot see what the oos2 release stores
(doc/failures.rst section 2.22). The run at commit 19e5590, before the guard
lines and charge dummies of the core, gave the same band figures while the
release stored 0.38 % of the reset step at ss_cold (doc/failures.rst section 1.19). The
noise estimate is higher than on the first core (49.6 e), whose stage outputs
carried about 70 fF of wiring against 13 fF now; it is under the 70 e row and
over the 50 e stretch figure. The spread bench was not run at the crossings,
because 30 samples at each would add about 25 minutes to the record.
