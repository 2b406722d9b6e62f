# logic: $isunknown of a concatenation is wrong in Icarus 13

**Symptom.** The trim testbench stopped with "unknown result" although both
icp_code and failed printed as known values.

**Cause.** Icarus Verilog 13.0 returns 1 from $isunknown({a, b}) when every
bit of a and b is known. A one-module check (a = 5'd3, b = 1'b1) shows it.

**Fix.** Testbenches test each vector on its own with $isunknown and join the
results with ||.

**Run.** rtl_tb/trim_tb.sv under model/tests/test_trim_bit_true.py.
