CI times
========

The times below were measured with ``.ci/run`` on a clean clone with an empty HOME, limited to two cores (``taskset -c 0,1``) at ``41dc19d`` and on all eight cores of the development machine at ``f3abb8f``, which differs from it only in two refactorings that left every test and view unchanged. The budget is the architecture's, for two cores. Stages that are not built yet have no time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - budget (2 cores)
     - 2 cores
     - 8 cores
   * - install (apt and pip, packages already present) and build
     - 4 min
     - 100 s
     - 58 s
   * - generate and stream the six cells
     - 2 min
     - 5 s
     - 5 s
   * - unit tests (ctest, 298 tests, and pytest, 72 tests)
     - (in the above)
     - 158 s
     - 158 s
   * - measure and write two corners
     - 8 min
     - not built
     - not built
   * - place and route ``tdc16``
     - 4 min
     - not built
     - not built
   * - synthesised comparison flow
     - 4 min
     - not built
     - not built
   * - ``signoff run signoff/beadline.toml``, six cells, six faults
     - 12 min
     - 55 s
     - 24 s
   * - stage mismatch bench, 200 samples (``make stage-mc``, extraction included)
     - none listed
     - 183 s
     - 83 s
   * - ``signoff run signoff/tdc16.toml``
     - 10 min
     - not built
     - not built
   * - ``signoff run signoff/tdc_hd.toml``
     - 10 min
     - not built
     - not built
   * - whole ``.ci/run``
     - 54 min
     - 500 s
     - 328 s

The install time is that of a machine whose Debian packages and pytest are already installed. A new machine adds the download of CMake, Boost, toml++, GoogleTest and pytest. The unit tests include runs of the stream script in Magic. pytest runs its tests one after another, so its 150 s, most of them the ngspice runs of the stage bench's tests, are the same on two and on eight cores.
