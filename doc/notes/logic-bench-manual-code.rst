Logic bench and the kept duty code
==================================

The whole run of commit 1c57b15 failed logic_bench with one case: in the forced bring-up the
duty trim did not run after the first lock, and DCC read 0x0b. The register test before it writes
code 11, and since the trim keeps a written code through later locks (DCC register, RANGE and
manual code), the first lock no longer starts a search. The bench now checks that the written
code is kept through the lock, then writes TRIM and checks that the search ends on code 19 or 20.
``signoff sim signoff/pufloc.toml logic`` passes every case after the change.
