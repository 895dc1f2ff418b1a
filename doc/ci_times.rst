CI times
========

The times below were measured with ``.ci/run`` on a clean clone of commit ``d0247b9`` with an empty HOME, once limited to two cores (``taskset -c 0,1``) and once on all eight cores of the development machine. The budget is the architecture's, for two cores. Stages that are not built yet have no time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - stage
     - budget (2 cores)
     - 2 cores
     - 8 cores
   * - install (apt and pip, packages already present) and build
     - 4 min
     - 85 s
     - 46 s
   * - generate and stream ``inv_1``, ``tap``, ``fill_1`` and ``fill_4``
     - 2 min
     - 3 s
     - 2 s
   * - unit tests (ctest, 232 tests, and pytest, 28 tests)
     - (in the above)
     - 10 s
     - 8 s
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
   * - ``signoff run signoff/beadline.toml``, four cells, one fault
     - 12 min
     - 19 s
     - 13 s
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
     - 117 s
     - 68 s

The install time is that of a machine whose Debian packages and pytest are already installed. A new machine adds the download of CMake, Boost, toml++, GoogleTest and pytest. The unit tests include a run of the stream script in Magic.
