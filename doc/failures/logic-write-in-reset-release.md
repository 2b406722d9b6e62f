# logic: register write lost in the reset release

**Symptom.** The first logic bench ran the N = 32 cases at N = 28. The band
search settled on the N = 28 band and sel8 read back 0.

**Cause.** The bench wrote the control register on the first reference edge
after rst_n rose. The reset is released through a two-flop synchroniser, so the
registers were still held in reset on that edge and the write was dropped.

**Fix.** The bench waits four reference cycles after releasing rst_n before its
first write. A write in the first two cycles after the release is dropped by
design, and the register table says so.

**Run.** Logic bench, cases lock_tt_32 and lock_ss_32.
