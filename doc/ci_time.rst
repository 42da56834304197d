CI time
=======

CI runs ``.ci/run``, which sets up the Python environment, runs the project's tests and then
``signoff run signoff/cerap.toml`` at tt, ss_cold and ff_hot with the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Run
     - Machine
     - Wall time
   * - ``signoff run signoff/cerap.toml`` in the working tree, 2026-12-24
     - 8 cores
     - 10 min 32 s (67 min of CPU)
   * - ``bash .ci/run`` in a fresh clone with an empty HOME, 2026-12-24
     - 8 cores
     - 12 min 5 s (76 min of CPU), ending in SIGNOFF OPEN

The longest single bench is ``top`` (trim, then 320 us of full field with first-order Gear). At tt
it took about 5 minutes in ``signoff sim``, under the 6 minute limit of one run. On a machine with 2
cores the same run is expected to take about four times as long, because the corners and samples
then run two at a time.
