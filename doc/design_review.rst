Design review table
===================

One row for each finding of the design reviews: the plan (DR-1 to DR-12), the first cut as
built (the second review's case 1 and DR-13 to DR-23) and the revised plan (DR-24 to DR-28).
Each row gives the failing case, its severity, the fix or the reason for none, the test or run
that covers it, and its result now. `BENCH at C` means
``signoff sim signoff/bandgap.toml BENCH --corner C``; "the whole run" is
``signoff run signoff/bandgap.toml`` as named in the README. Figures come from the schematic
unless marked extracted (bg_core and bg_ota drawn, capacitance extracted, the rest schematic).

.. list-table::
   :header-rows: 1
   :widths: 8 22 7 22 18 23

   * - Finding
     - Failing case
     - Severity
     - Fix (or reason for none)
     - Test or run
     - Result now
RESULT_ROWS
