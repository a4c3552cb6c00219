Configurations run side by side and the run time-out
====================================================

From commit 206d0a3, ``make test`` started the four signoff configurations at once. Each one
runs as many ngspice processes as the machine has cores, so sixteen shared the eight cores,
and each modulator run took two to three times its time alone. In the clean-clone ``.ci/run``
of commit 5d588a4 the longest run of the mod bench spanned 29.0 minutes (from
``scripts/run_times.py``). In the clean-clone run of commit 4ae832c, which changed documents
and signoff/pending alone, the mod runs at 1.15 V at tt, ss_cold and ff_hot had not finished
after the 30 minutes that signoff gives a deck (the fourth, at ss_hot, finished). Rows dc_115,
function_tt and function_corners failed for want of their values, abbdsm gave SIGNOFF FAIL and
the run exited with status 2, after 1 h 43 min 48 s. Every value that it did give was equal to
the run of 5d588a4, in all four configurations.

Cause: the side-by-side runs, not the circuit. The same deck at the same corner took 9.94
minutes in the run of commit f318285, where the configurations ran one after another.

Fix: ``make test`` runs the configurations one after another again, so each ngspice run has a
core to itself and a modulator run of 7 to 10 minutes is well inside the 30-minute time-out.
The time-out was not raised. The wall and CPU time of the runs are in the README's run-time
table.
