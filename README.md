# BAGSEL

BAGSEL is the DQ slice of a DRAM controller PHY: one data bit and its differential strobe at 8 Gb/s
with pseudo-open-drain (POD) signalling, designed at transistor level on the ASAP7 lvt FinFET models
in ngspice 45, with its control logic in SystemVerilog and a link model in Python. A DLL of eight
current-starved stages locks to one period of the 1 GHz serialiser clock, and its eight phases,
125 ps apart, cut each byte into bits with no faster clock. A segmented POD driver with half-step
legs sends the bits and terminates the line on reads, calibrated against a ZQ replica. Reads are
sliced by two StrongARM latches against a trained reference, clocked on both edges of the received
strobe pair through a switched-load delay line, and deserialised into bytes. bagsel_ctrl calibrates,
locks and trains the slice and runs it in mission mode. A 4 Gb/s half-speed band relocks the DLL at
500 MHz through a band switch, and an idle state gates ser_clk glitch-free, holds the charge pump
and keeps every trained code.

The Datasheet gives the slice's ports, registers, operating conditions, bring-up sequence,
results at every corner with the run that made each, energy and open items.

```
tx_word[15:0] -> gearbox (registered, 2:1) -> serializer x3 (DQ, DQS_t, DQS_c) <- ck0..ck7 <- dll_line <- ser_clk
                                                  |                                ^ vctrl
                                                  v                       dll_pd -> dll_cp <- bias <- iref
                                        driver x3 (pull-up and pull-down legs, half-step legs, termination)
                                                  |            ^ codes
                          DQ, DQS_t, DQS_c pads == package + microstrip == DRAM pins     zq_replica <- 240 ohm
                                                  |
vref_ladder -> vref -> slicer even/odd <- dqs_delay <- dqs_receiver <- DQS_t - DQS_c
                           |
                      deserializer (strobe domain, 1:4 a slicer) -> byte on ck0 or ck4
                           |
                      gearbox (1:2) -> rx_word[15:0]          bagsel_ctrl (word_clk): registers, bring-up,
                                                              ZQ, lock, training, PRBS6, idle and wake
```

## Results

Every transistor figure comes from the schematic (no analog layout is drawn), and every code from
bagsel_ctrl's bring-up on the link model at that corner, whose parameters the blocks' own short
benches measured at that corner. The figures below come from CI on commit dcda025, `signoff run
signoff/bagsel.toml` through .ci/run on a clean clone, whose verdict was SIGNOFF PASS with every
binding row met and the three planted faults caught. The Datasheet gives every row from its kept
values (doc/results/values_dcda025.csv). Rows marked *by hand* come from runs that the Datasheet
gives with their commands. The benches, as signoff runs them:

- *lane*: `benches/lane.py`, the DLL lock, the model stage (blocks measured, model built, the
  logic's bring-up on it with the model's wakes), then the transistor lane with the logic's codes.
- *serializer*: `benches/serializer_bench.py`, its own lock and the 8 Gb/s widths.
- *half_speed*: `benches/half_speed_bench.py`, preset and lock in band 1 and the 4 Gb/s widths.
- *idle*: `benches/idle_bench.py`, the transistor DLL through 1 us of idle and its wake.
- *hold*: `benches/hold_bench.py`, the DLL's block runs open-loop and the model's DLL through the
  same idle.
- *pad*, *slicer*, *logic*, *flow*: `benches/pad_bench.py`, `benches/slicer_bench.py`,
  `logic/bench/run.py` and `flow/run.py`.

| Figure | tt | ss | ff | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| Write and read burst errors, 64 bits each, 8 Gb/s | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 | lane |
| Write eye height at the DRAM pad | 158.3 mV | 132.0 mV | 167.6 mV | 162.4 mV | at least 90 mV at ss | lane |
| Model's write eye against the transistors' | 3.2% | 14.9% | 3.4% | 5.7% | at most 20% | lane |
| DQ write-path energy (DLL, DQ serializer, DQ driver, DRAM termination) | 0.335 pJ/bit | 0.298 pJ/bit | 0.370 pJ/bit | 0.367 pJ/bit | at most 1.2 at tt | lane |
| Model's first burst after 1 us of idle: DRAM errors, read errors, word clocks from wake | 0, 0, 6 | 0, 0, 6 | 0, 0, 6 | 0, 0, 6 | 0, 0, at most 32 | lane |
| Serialised bit width error at 8 Gb/s, worst of driver input and pad | 2.98% | 6.12% | 3.18% | 3.33% | at most 10% of a UI | serializer |
| Serialised bit width error at 4 Gb/s, from a band 1 lock from preset | 0.60% | 2.60% | 0.85% | 1.27% | at most 10% of a UI | half_speed |
| vctrl droop over 1 us of idle; phase error at the first burst less the static error | +0.032 mV; +0.39 ps | +0.079 mV; -0.06 ps | +0.029 mV; -0.57 ps | +0.325 mV; -0.73 ps | 3 mV; 5 ps | idle |
| The same phase error from the model's DLL on the block runs | +0.07 ps | +0.08 ps | +0.06 ps | -0.19 ps | 5 ps | hold |
| Driver impedance after ZQ calibration at +15 and -15 mV of comparator offset, worse of the two, pull-up and pull-down | 49.71, 49.56 ohm | 49.94, 49.72 ohm | 49.78, 49.33 ohm | 50.02, 49.78 ohm | 45 to 55 ohm | pad |
| Return loss at the pad, termination on, worst to 4 GHz | 14.35 dB | 13.53 dB | 14.94 dB | 14.69 dB | at least 12 dB | pad |
| Read slicer offset before trim, worst of 30 mismatch seeds | 10.3 mV | 10.5 mV | 10.3 mV | 10.5 mV | at most 15 mV | slicer |
| Logic bench: cases, failures, outputs unknown after reset | 18, 0, 0 | | | | 0 failures, 0 unknown | logic |
| Routed logic (extracted layout): route violations; worst setup and hold slack of the slow and fast corners with a 5% derate | 0; 0.031, 0.018 ns | | | | 0; at least 0 | flow |
| DLL cycles to lock from preset; static phase error | 35; +0.76 ps | 58; -0.97 ps | 29; +1.01 ps | 76; -1.69 ps | 100; 3 ps (plan) | serializer |
| DLL loop gain a cycle from preset, least to most | 0.124 to 0.157 | 0.081 to 0.103 | 0.176 to 0.198 | 0.073 to 0.149 | 0.08 to 0.2 (plan) | serializer |
| DLL in the 500 MHz band: cycles to lock or settle from preset; static error | 20; -0.44 ps | 47, settled; -4.42 ps | 14; -0.09 ps | 41, settled; -3.96 ps | 100; 3 ps (plan) | half_speed |
| Write eye with the wire loads of the DLL line and serializer doubled | | no figure in CI; 119.6 mV by hand | | | at least 90 mV (stretch) | lane, doubled |
| Model's write timing margin at 1e-12 | 0.573 UI | 0.562 UI | 0.575 UI | 0.570 UI | at least 0.3 UI (stretch) | lane |

Bit counts are those simulated, and a burst of 64 bits says nothing about a low error rate. The
model's margin is an estimate with 2 ps rms of random jitter and 3 mV rms of noise, and its wake
bursts carry neither. The DLL's loop gain at ff_hot and in the 500 MHz band and its static error in
that band at ss and ff_hot miss the plan (Design notes, DLL loop gain at ff_hot, and DLL in the
4 Gb/s band). The block benches at the crossed corners are reported in Crossed corners.

![Write and read eyes at tt, lane tt](doc/plots/lane_eyes_tt.png)

![Write and read eyes at ss, lane ss](doc/plots/lane_eyes_ss.png)

![Training trace at tt: read errors against the DQS delay code for each bit offset, from the logic's bring-up on the model, lane tt](doc/plots/training_tt.png)

![Estimated bit error ratio of the model's write against the sampling offset at ss, with 2 ps rms jitter and 3 mV rms noise, from the model stage alone at ss by hand](doc/plots/bathtub_ss.png)

![Channel insertion loss](doc/plots/channel_loss.png)

![Routed logic, M2 to M7 of bagsel_ctrl and the gearbox, flow](doc/plots/routed_logic.png)

## Use

| Command | What it does |
|---|---|
| `make lane` | The lane bench at tt (`CORNER=ss` for another corner) through `signoff sim`: the DLL lock, the blocks' short benches, the model built from them, the logic's bring-up on the model with the model's wakes, then a PRBS write burst to the DRAM and a read burst back through the transistor lane with the logic's codes. It prints the lane's and the model's figures and writes the eye and training plots to doc/plots. About 2000 CPU seconds at tt. |
| `make check` | The tests, then `signoff run signoff/bagsel.toml`, whole. |
| `make bench-serializer`, `make bench-half-speed` | The serializer bench (its own lock and the 8 Gb/s widths, about 900 CPU seconds at ff) and the half_speed bench (preset and lock in band 1, then the 4 Gb/s widths, 700 to 1000 CPU seconds) as signoff runs them, the output kept with its exit status in run/serializer_CORNER or run/half_speed_CORNER. |
| `make serializer-timing`, `make band-change` | Outside signoff: the serializer bench with the byte's setup and hold at ck6 through the gearbox's cells and the DLL's wakes from T -+ 40 ps; the band change from a lock at 1 GHz with the relock at 500 MHz, the 4 Gb/s widths and the byte timing at 4 Gb/s (about 1400 CPU seconds at ff). |
| `make dll-idle` | The idle bench at one corner: the loop settled from the line's open-loop lock point, 1 us of idle with ser_clk gated and the pump held, then the wake. |
| `make hold`, `make hold-fault` | The hold bench at one corner, 40 to 80 CPU seconds; the same on a copy of the tree with the planted hold fault, under run/hold_fault/CORNER, which must print model_wake_phase_error_ps outside +-5 ps. |
| `make dll-lock`, `make dll-range` | The DLL from preset and from D = T -+ 40 ps with the model's figures; the line's range in both bands with no lock (about 2 CPU minutes). |
| `make pad` | The pad bench at one corner: the ZQ replica, the logic's ZQ calibration on the model at +15 and -15 mV, the driver at the codes found. |
| `make model-stage`, `make model-bathtub` | The model stage alone at one corner (codes, the model's figures and its wakes); the bathtub plot of the model's write from that run's folder. |
| `make bench-logic` | The logic bench: bagsel_ctrl and the gearbox RTL in Icarus under cocotb, against the link model's front end, every case of tests/cases/logic_*.json and the reset test. |
| `make slicer-offset` | The slicer's offset over its 30 mismatch seeds at one corner, about 2 CPU minutes. |
| `make flow`, `make flow-plot` | The logic through the kit's OpenROAD flow to a routed design, timed at the slow and fast corners (about 5800 CPU seconds, on four threads in routing); the routed logic's picture from that run's GDS. |
| `make wide-wires` | The DLL and serializer benches at every corner and the lane at ss with the wire loads of the DLL line and serializer doubled, every result recorded in run/wide (about 11000 CPU seconds, three runs at once). |
| `make clock-gate`, `make strobe-path`, `make crossed` | The clock gate's bench at one corner (narrowest gated pulse); the strobe path's table at one corner; every block's shortest bench at the crossed corners. |
| `make results-table` | doc/results_table.rst from the kept values.csv of a CI run (`RESULTS_RUN=` its commit). |

The project needs `signoff`, the sign-off command installed on this machine, which judges every
figure against the specification's limits in signoff/bagsel.limits.toml. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending with its reason. CI (.ci/run) installs a Python environment from
requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), runs `make check`, prints
signoff/pending and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. ngspice 45, Yosys, Icarus Verilog,
Verilator and the ASAP7 kit are taken from the machine, and the flow bench uses the kit's
OpenROAD flow under $FLOW_HOME.

CI's time is set by its CPU. CI on commit dcda025, with an empty HOME on a clean clone, took 4420 s
(74 minutes) on 8 cores, of which 4034 s for the specification's check and 142 s for the three
planted faults. Its benches printed 31,420 CPU s: a corner, 2764 to 3014 s for the lane (its DLL
lock, model stage and both transistor halves), 1123 to 1450 s for the serializer, 981 to 1235 s
for half_speed, 539 to 623 s for idle, 59 to 97 s for hold, about 80 s for the pad and 190 s for
the slicer, and once 186 s for the logic and 5538 s for the flow. The specification aims at 30
minutes, and the plan's budgets a bench are in the Datasheet, CPU cost.

## Status

The transistor lane with the differential strobe and the registered gearbox carries the PRBS both
ways at every corner with the codes that bagsel_ctrl finds on the link model there, and every
binding row of the specification is met at every corner it names in CI on commit dcda025. The
4 Gb/s band meets its width row from a band 1 lock at every corner, the DLL holds vctrl within
0.33 mV over 1 us of idle, and the phase error at the first burst after the wake lies within
0.73 ps of the static error on transistors and within 0.2 ps on the model's DLL. The planted
charge-pump fault (a hold that leaves the down switch on) moves the model's phase error to +165 to
+412 ps at every corner, and CI catches it with the two ZQ faults. The logic is routed by the
kit's OpenROAD flow with no violation and positive slack at the slow and fast corners.

Open items, each with a row in signoff/pending:

- The DLL's loop gain at ff_hot and in the 500 MHz band, and its static error in that band at ss
  and ff_hot.
- The strobe receiver's duty error when every device of its amplifier carries mismatch.
- The CPU of the lane, serializer, half_speed and idle benches against the plan, and CI's time
  (74 minutes) against its aim of 30 minutes.
- The clock gate, which is placed in the idle bench only.
- Two crossed corners outside CI: the DLL at ss, 0.665 V and 0 C, and the return loss with fast
  passives at ss.
- The DLL with doubled wire loads, whose line passes no clock at vctrl = 0 at tt, ss and ff, so
  that signoff's stretch lane at ss gives no write eye (119.6 mV by hand).
- The fourth planted fault, which is not built. Two planted slips are listed misses: a serializer
  without its look-ahead term and a flow without hold repair at the fast corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE; circuits/devices.sp holds the finfet wrappers with the junction rule |
| logic/ | bagsel_ctrl and the gearbox in SystemVerilog, the gearbox's synthesis script, the logic bench (logic/bench) and tests |
| model/ | The link model: channel, driver, DRAM, strobe and read path, DLL, ZQ, the front end that the logic bench drives, the write margin estimate and its bathtub curves |
| channel/ | The channel's RLGC parameters, generator and ladder netlist, the DRAM pin model |
| benches/ | The command benches (lane with its model stage, serializer, half_speed, idle, hold, pad, slicer), the DLL bench, the model's characterisation, write eye, write burst and bathtub command, the doubled-wire runner, block testbenches, measurement code, bring-up views, the crossed-corner runner |
| flow/ | The logic's layout: the OpenROAD flow's config.mk and SDC, the bench that runs the flow and times the routed design, and the routed picture's script |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases (model parameter sets and logic bench cases), tests/faults (planted test bugs) |
| doc/ | Datasheet, block reference, control logic, link model, design review, design notes, crossed corners, doubled wire loads, the results table and its generator, the kept values of CI runs (doc/results), plots |
