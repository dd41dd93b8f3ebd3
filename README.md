# BAGSEL

BAGSEL is the DQ slice of a DRAM controller PHY: one data bit and its differential strobe at 8 Gb/s
with pseudo-open-drain (POD) signalling, a 4 Gb/s half-speed band and an idle state that keeps its
trained codes. A DLL of eight current-starved stages locks to one period of the 1 GHz serializer
clock, and its phases, 125 ps apart, cut each byte into bits with no faster clock. The analog blocks
are hand-written SPICE on the ASAP7 lvt FinFET models in ngspice 45, the control logic (bagsel_ctrl)
and the gearbox are SystemVerilog, and a Python link model gives the logic its codes. The Datasheet
describes the slice, and the other documents in doc/ its blocks, control logic, link model, crossed
corners, doubled wire loads, design review and design notes.

```
                  clk_en
ser_clk -> clock_gate -+-> dll_line -> ck0..ck7 -> serializer x3 -> driver x3 -> DQ, DQS_t, DQS_c pads
                       |     ^ vctrl                    ^
                       |   dll_cp <- dll_pd, bias       |
                       v                                |
bagsel_ctrl ------> gearbox ----------------------------+
 (word_clk) <------ gearbox <- deserializer <- slicer x2 <- DQ pad
    |                                             ^ vref_ladder, dqs_delay <- dqs_receiver <- DQS_t, DQS_c pads
    +-> ZQ calibration against zq_replica (ZQ pin, 240 ohm), driver, VREF and DQS delay codes, DLL controls
```

## Results

The figures below come from CI on commit 64fcb87, `signoff run signoff/bagsel.toml` through .ci/run
on a clean clone, whose verdict was SIGNOFF PASS with every binding row met, both stretch rows met
and the three planted faults caught. Every transistor figure comes from the schematic (no analog
layout is drawn), the model rows from the link model with parameters measured on the block
schematics at that corner, and the flow row from the logic's routed and extracted layout. The DLL
rows, whose limits are marked (plan), are figures that the benches printed beside their rows,
judged against the plan and not by signoff. The generated table of every row, with its limit and
source, is doc/results_table.rst (`make results-table` from doc/results/values_64fcb87.csv), and
the Datasheet gives the rest with its run.

| Figure | tt | ss | ff | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| Write and read burst errors, 64 bits each, 8 Gb/s | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | lane |
| Write eye height at the DRAM pad | 153.9 mV | 134.6 mV | 167.2 mV | 159.7 mV | at least 90 mV at ss | lane |
| Model's write eye against the transistors' | 1.2% | 1.2% | 1.2% | 1.9% | at most 20% | lane |
| DQ write-path energy (DLL, DQ serializer, DQ driver, DRAM termination) | 0.336 pJ/bit | 0.299 pJ/bit | 0.372 pJ/bit | 0.367 pJ/bit | at most 1.2 at tt | lane |
| Model's first burst after 1 us of idle: write errors, read errors, word clocks from wake | 0, 0, 6 | 0, 0, 6 | 0, 0, 6 | 0, 0, 6 | 0, 0, at most 32 | lane |
| Model's write timing margin at 1e-12 (estimate, 2 ps rms jitter, 3 mV rms noise) | 0.508 UI | 0.514 UI | 0.536 UI | 0.503 UI | at least 0.3 UI (stretch) | lane |
| Write eye with the wire loads of the DLL line and serializer doubled | | 150.5 mV | | | at least 90 mV (stretch) | lane |
| Bit width error at 8 Gb/s, worst of driver input and pad | 2.92% | 6.055% | 3.19% | 3.31% | at most 10% of a UI | serializer |
| Bit width error at 4 Gb/s, from a band 1 lock from preset | 0.60% | 2.60% | 0.85% | 1.27% | at most 10% of a UI | half_speed |
| vctrl droop over 1 us of idle; phase error at the first burst less the static error | +0.032 mV; +0.39 ps | +0.079 mV; -0.06 ps | +0.029 mV; -0.57 ps | +0.325 mV; -0.73 ps | 3 mV; 5 ps | idle |
| The same phase error from the model's DLL | +0.07 ps | +0.08 ps | +0.06 ps | -0.19 ps | 5 ps | hold |
| Driver impedance after ZQ calibration, worse of +15 and -15 mV of comparator offset, pull-up and pull-down | 49.71, 49.56 ohm | 49.94, 49.72 ohm | 49.78, 49.33 ohm | 50.02, 49.78 ohm | 45 to 55 ohm | pad |
| Return loss at the pad, termination on, worst to 4 GHz | 14.35 dB | 13.53 dB | 14.94 dB | 14.69 dB | at least 12 dB | pad |
| Read slicer offset before trim, worst of 30 mismatch seeds | 10.3 mV | 10.5 mV | 10.3 mV | 10.5 mV | at most 15 mV | slicer |
| Logic bench: cases, failures, outputs unknown after reset | 18, 0, 0 | | | | 0 failures, 0 unknown | logic |
| Routed logic (extracted layout): route violations; worst setup and hold slack, slow and fast corners, 5% derate | 0; 0.0374, 0.0185 ns | | | | 0; at least 0 | flow |
| DLL static phase error after the lane's lock from preset | +0.76 ps | -0.97 ps | +1.01 ps | -1.69 ps | 3 ps (plan) | lane |
| DLL at 500 MHz: cycles to lock or settle from preset; static error | 20; -0.44 ps | 47, settled; -4.42 ps | 14; -0.09 ps | 41, settled; -3.96 ps | 100; 3 ps (plan) | half_speed |
| DLL loop gain a cycle from preset, least to most (CI on commit dcda025) | 0.124 to 0.157 | 0.081 to 0.103 | 0.176 to 0.198 | 0.073 to 0.149 | 0.08 to 0.2 (plan) | serializer |

The doubled-wire lane runs its transistor halves on the model's codes, but its loop ends 6.27 ps
late, outside the lock window, and its model eye differs from the transistors' by 11.4%. The
serializer bench now settles its loop from the line's open-loop lock point and no longer measures a
lock from preset, so the band 0 loop gain stands from CI on commit dcda025. A burst of 64 bits
says nothing about a low error rate, and the model's wake bursts carry no noise or jitter. What is
not met, built or caught stands in signoff/pending, each with its reason, and in Datasheet, Open
items: among them the DLL's loop gain at ff_hot and in the 500 MHz band, its static error in that
band at ss and ff_hot, the CPU of the lane, serializer, half_speed, idle and flow benches, CI's
time (65 minutes against the specification's aim of 30), and the fourth planted fault, which is
built and caught by hand but not planted in CI.

## Build and test

CI (.ci/run) installs a Python environment in build/venv from requirements.txt (numpy, scipy,
scikit-rf, matplotlib, pytest, cocotb) and runs `make check`. ngspice 45, Yosys, Icarus Verilog,
Verilator and the ASAP7 kit are taken from the machine, and the flow bench uses the kit's OpenROAD
flow under $FLOW_HOME.

| Command | What it does |
|---|---|
| `make` | The gearbox's cell netlists from logic/gearbox.sv through Yosys: build/gearbox/gearbox.sp and its write and read leaves for the lane's halves. |
| `make test` | The gearbox's netlist, the pytest tests of tests/ and benches/crossed, the logic's and the gearbox's tests, and the logic's lint. |
| `make check` | The tests, then `signoff run signoff/bagsel.toml`, whole. |

The project needs `signoff`, the sign-off command installed on this machine, which runs every bench
of signoff/bagsel.toml at its corners and judges each figure against the specification's limits in
signoff/bagsel.limits.toml. The last line it prints is the verdict, and only `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending. CI
prints signoff/pending and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. `signoff sim
signoff/bagsel.toml BENCH --corner tt` runs one bench at one corner, and the make targets of each
bench, the runs outside signoff and the layout of the repository are given in Datasheet, Benches
and the repository.
