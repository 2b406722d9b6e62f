# logic: d_cosim test broken by a second root module

**Symptom.** Once arnica_logic was added to rtl/, the test that drives
loop_cosim under ngspice d_cosim (test_d_cosim_drives_lines_like_the_model)
read DAC lines that no longer matched the model. The Icarus-only tests of
loop_cosim still passed.

**Cause.** The test compiled every file in rtl/ without naming a top, so the
image held two root modules, loop_cosim and arnica_logic, and the d_cosim
shim no longer drove loop_cosim alone.

**Fix.** The test compiles with -s loop_cosim, as the Makefile and the loop
benches already do. Every image for d_cosim must name its top.

**Run.** model/tests/test_integral_path.py under make test, before and after
the change.
