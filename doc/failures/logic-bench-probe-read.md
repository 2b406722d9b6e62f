# logic: bench time spent building LogicArray values

**Symptom.** The first full logic bench took 152 CPU seconds for 744,000
reference cycles, near its 3-minute budget.

**Cause.** A profile showed most of each cycle in cocotb building a LogicArray
of 128 Logic objects from the probe vector, several times the cost of the plant,
the model and the simulator together.

**Fix.** The bench reads the probe's bit string from the simulator handle and
converts it with int(), treating a failed conversion (an x or z bit) as a
failure of the cycle. The full bench then took 59 CPU seconds for 572,000
cycles.

**Run.** Logic bench, all cases, with cProfile inside cocotb for 20,000 cycles.
