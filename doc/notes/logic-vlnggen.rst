Building the cosim library with vlnggen
=======================================

The first build of the d_cosim library failed. We passed ``--top-module pufloc_cosim``
after ``ngspice vlnggen``, ngspice took the option as its own, and Verilator then read
``pufloc_cosim`` as a source file. ngspice still exited with status 0.

- Options before ``--`` belong to ngspice, so the rule runs
  ``ngspice -- vlnggen --top-module pufloc_cosim ...``.
- vlnggen exits with 0 whatever Verilator does, so ``make cosim`` checks that the
  library exists and prints the end of ``vlnggen.log`` if not.
- vlnggen names the library after the first ``.v`` file. Our sources end in ``.sv``,
  so it writes ``.so`` and ``_obj_dir``, and the rule renames the library to
  ``pufloc_cosim.so``.
