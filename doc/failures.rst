Design failures
===============

Each failure met while designing is kept here with its cause and its fix, so
that the same slip is not made twice.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block and run
     - Cause
     - Fix
