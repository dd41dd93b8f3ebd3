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

The datasheet (doc/datasheet.rst) gives the slice's ports, registers, operating conditions,
bring-up sequence, results at every corner with the run that made each, energy and open items.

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

Every transistor figure below comes from the schematic (no layout is drawn yet), and every code
comes from bagsel_ctrl's bring-up on the link model at that corner, whose parameters were measured
at that corner by the blocks' own short benches. The runs were made by hand on the working tree
before this commit, with its circuits and benches, except that in the tt and ss lanes the
serializer's short model run took 5 ps steps (now 3 ps), and the tt lane's model stage ran before
the front end's byte timing was mended (Design notes, Link model), which at tt loads the same byte.
The ff and ff_hot lanes ran on this commit's circuits and benches. Each row names its run:

- *lane C*: `benches/lane.py --corner C`, the lane bench as signoff runs it: the DLL lock, the model stage (blocks measured, model built, the logic's bring-up on it), then
  the whole transistor lane with the logic's codes.
- *serializer C*: `benches/serializer_bench.py --corner C`.
- *pad C*: `benches/pad_bench.py --corner C`.
- *DLL C*: `benches/dll_lock.py --corner C --model`.
- *logic*: `logic/bench/run.py` (model, hand-entered parameter sets and one characterised DLL set).
- *slicer C*: `benches/slicer_bench.py --corner C`, 30 fixed mismatch seeds on every device (schematic).
- *flow*: `signoff sim signoff/bagsel.toml flow` on this commit's flow (routed layout with the
  flow's extracted parasitics).
- *serializer, doubled* and *DLL, doubled*: `make wide-wires` (`--wire-factor 2` on the serializer
  and DLL benches), and at ss the serializer bench by hand on this commit (Doubled wire loads).
- *lane, doubled*: `benches/lane.py --corner ss --wire-factor 2 --codes FILE` by hand, with the
  codes of the lane at ss (Doubled wire loads).
- *serializer, half*: `benches/serializer_bench.py --corner C`, its band change and 4 Gb/s width run
  (at ss the width run was repeated alone from the same band change, at ff_hot the figures were read
  from the run's files; Design notes).
- *DLL, band 1*: `benches/dll_lock.py --corner C --band 1 --no-wake --model`; *DLL, idle*:
  `benches/dll_lock.py --corner C --no-wake --idle` (schematic).
- *model wake*: the wakes of the model bench (`benches/lane.py --stage model`) on the parameter sets
  that CI on e943bb7 measured at each corner, and the whole model bench at ss
  (model, from schematic block runs).

The sign-off run of this commit is CI's; its report is build/signoff/bagsel/report.json.

| Figure | tt | ss | ff | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| Write burst errors, 63-bit PRBS6 + 1 bit, 8 Gb/s | 0 of 64 | 0 of 64 | 0 of 64 | 0 of 64 | 0 | lane |
| Read burst errors, compared at the logic's fixed latency after rd_en | 0 of 64 | 0 of 64 | 0 of 64 | 0 of 64 | 0 | lane |
| Bits compared, write and read | 128 | 128 | 128 | 128 | at least 126 | lane |
| Write eye height at the DRAM pad | 158.3 mV | 132.0 mV | 167.6 mV | 162.4 mV | at least 90 mV at ss | lane |
| Model's write eye, and its difference from the transistors' | 164.0 mV, 3.6% | 151.7 mV, 14.9% | 173.3 mV, 3.4% | 171.8 mV, 5.8% | at most 20% | lane |
| DQ write-path energy (DLL, DQ serializer, DQ driver, DRAM termination) | 0.335 pJ/bit (0.288 of it the DRAM's termination) | 0.298 pJ/bit | 0.370 pJ/bit | 0.367 pJ/bit | at most 1.2 at tt | lane |
| Codes from the logic: ZQ pull-up, pull-down (half steps), VREF, DQS delay, read latency and bit offset | 56, 58, 39, 47, 6 and 5 | 106, 96, 39, 15, 6 and 5 | 24, 30, 39, 28, 5 and 14 | 32, 36, 39, 19, 5 and 14 | | lane |
| Lane bench CPU (model stage, DLL lock, write and read halves) | 2423 s | 2528 s | 3134 s | 3018 s | | lane |
| Serialised bit width error, worst of 010, 101, isolated and PRBS bits, driver input and pad | 2.98% | 6.11% | 3.18% | 3.33% | at most 10% of a UI | serializer |
| Byte setup and hold at the serializer's ck6 load, through the gearbox's cell netlist | 520, 479 ps | 516, 481 ps | 525, 474 ps | 545, 455 ps | at least 150 ps each | serializer |
| Pad edges 20 to 80%, rise and fall, into the DRAM's termination | 13.2, 17.7 ps | 15.6, 21.2 ps | 12.1, 14.3 ps | 12.3, 14.8 ps | 30 ps or faster at ss | serializer |
| Driver impedance after the logic's ZQ calibration at +15 and -15 mV of comparator offset, worse of the two, pull-up and pull-down | 49.71, 49.56 ohm | 49.94, 49.72 ohm | 49.78, 49.33 ohm | 50.02, 49.78 ohm | 45 to 55 ohm | pad |
| Return loss at the pad, termination on, worst to 4 GHz | 14.35 dB | 13.53 dB | 14.94 dB | 14.69 dB | at least 12 dB | pad |
| DLL cycles to lock from preset; static phase error | 35; +0.76 ps | 58; -0.97 ps | 29; +1.01 ps | 76; -1.69 ps | 100; 3 ps | DLL |
| DLL loop gain a cycle from preset, least to most | 0.124 to 0.157 | 0.081 to 0.103 | 0.176 to 0.198 | 0.073 to 0.149 | 0.08 to 0.2 | DLL |
| Logic bench: cases, failures, outputs unknown after reset | 18, 0, 0 | | | | 0 failures, 0 unknown | logic |
| Read slicer offset before trim, worst of 30 mismatch seeds (seed) | 10.3 mV (13) | 10.5 mV (13) | 10.3 mV (13) | 10.5 mV (13) | at most 15 mV | slicer |
| Routed logic (extracted layout): route violations; worst setup and hold slack of the slow and fast corners with a 5% derate | 0; 0.031 ns, 0.018 ns (flow CPU 4949 s) | | | | 0; at least 0 | flow |
| Serialised bit width error with the DLL line's and serializer's wire loads doubled | 4.19% | 9.27% | 2.89% | 3.50% | at most 10% of a UI | serializer, doubled |
| DLL static phase error with the wire loads doubled | +2.61 ps | +6.27 ps, settled | +1.40 ps | -3.69 ps, settled | 3 ps | DLL, doubled |
| Write eye at the DRAM pad with the wire loads doubled, ss | | 119.6 mV, with the codes of the lane at ss (stretch row; signoff's run stops in its model stage) | | | at least 90 mV | lane, doubled |
| Channel S21 at 4 GHz (DQ), ngspice .ac read with scikit-rf | -5.99 dB | | | | -6 dB +- 0.3 dB | tests/test_channel.py |
| Serialised bit width error at 4 Gb/s, after the band change and a relock at 500 MHz on transistors | 0.62% (CI on ba12798) | 2.59% (also in CI on ba12798) | no figure: the width run started out of lock (CI on ba12798) | 1.26% (also in CI on ba12798) | at most 10% of a UI | serializer, half |
| DLL in the 500 MHz band: range; cycles to lock or settle from preset; static error | 0.558 to 1.668 T; 20; -0.44 ps | 0.609 to 1.583 T; 47 (settled); -4.42 ps | 0.472 to 1.559 T; 14; -0.09 ps | 0.411 to 1.249 T; 41 (settled); -3.96 ps | brackets 0.85 and 1.2 T; 100; 3 ps | DLL, band 1 |
| Model's first burst after 1 us of idle on retained codes: DRAM errors of 64 bits, word clocks from wake, idle | 0, 6, 1000 ns | 0, 6, 1000 ns | 0, 6, 1000 ns | 0, 6, 1000 ns | 0, 32, at least 1000 ns | model wake |
| Model's first burst after 20 us of idle (long wake, relock before traffic): errors, word clocks | 0, 104 | 0, 107 | 0, 99 | 0, 111 | | model wake |
| DLL on transistors through 1 us of idle with ser_clk gated: vctrl droop; phase error at the first burst less the static error | | +0.079 mV; -0.17 ps | | +0.325 mV; -1.10 ps | droop under 3 mV/us at ff_hot | DLL, idle |

The DLL's loop gain at ff_hot misses the plan's 0.08 at its lowest cycle, and that row is open
(Design notes, DLL loop gain at ff_hot). The lane's transient is 25 to 27 ns of simulated time and
costs 29.5 (tt) and 31.6 (ss) CPU minutes with its DLL lock, over the plan's 22 ns and 25 minutes
(Design notes, Lane and benches). The block benches at the crossed corners are reported in Crossed corners.

Bit counts are those simulated; a burst of 64 bits says nothing about a low error rate. The
model's write timing margin, 0.57 UI at tt, 0.56 UI at ss and 0.57 UI at ff and ff_hot (lane), is an estimate
with 2 ps rms of random jitter and 3 mV rms of noise at 1e-12.

![Write and read eyes at tt, lane tt](doc/plots/lane_eyes_tt.png)

![Write and read eyes at ss, lane ss](doc/plots/lane_eyes_ss.png)

![Training trace at tt: read errors against the DQS delay code for each bit offset, from the logic's bring-up on the model, lane tt](doc/plots/training_tt.png)

![Estimated bit error ratio of the model's write against the sampling offset at ss, with 2 ps rms jitter and 3 mV rms noise, model wake run at ss](doc/plots/bathtub_ss.png)

![Channel insertion loss](doc/plots/channel_loss.png)

![Routed logic, M2 to M7 of bagsel_ctrl and the gearbox, flow](doc/plots/routed_logic.png)

## Use

| Command | What it does |
|---|---|
| `make lane` | The lane bench at tt (`CORNER=ss` for another corner) through `signoff sim`: the DLL lock, the blocks' short benches, the model built from them, the logic's bring-up on the model, then a PRBS write burst to the DRAM and a read burst back through the transistor lane with the logic's codes. It prints the figures and writes the eye and training plots to doc/plots. About 40 CPU minutes. |
| `make check` | The tests, then `signoff run signoff/bagsel.toml`, whole. |
| `make bench-logic` | The logic bench: bagsel_ctrl and the gearbox RTL in Icarus under cocotb, against the link model's front end, every case of tests/cases/logic_*.json and the reset test. |
| `make pad` | The pad bench at one corner: the ZQ replica, the logic's ZQ calibration on the model at +15 and -15 mV, the driver at the codes found. |
| `make model-stage` | The model stage alone at one corner: codes and the model's figures. |
| `make slicer-offset` | The slicer's offset over its 30 mismatch seeds at one corner, about 2 CPU minutes. |
| `make flow`, `make flow-plot` | The logic through the kit's OpenROAD flow to a routed design, timed at the slow and fast corners (about 5800 CPU seconds, on four threads in routing); the routed logic's picture from that run's GDS. |
| `make wide-wires` | The DLL and serializer benches at every corner and the lane at ss with the wire loads of the DLL line and serializer doubled, every result recorded in run/wide (about 11000 CPU seconds, three runs at once). |
| `make clock-gate`, `make dll-idle` | The clock gate's bench at one corner (narrowest gated pulse); the DLL's lock and its 1 us idle with ser_clk gated, then the wake. |
| `make results-table` | doc/results_table.rst from the values.csv of a CI run (doc/results_table.py). |
| `make dll-lock`, `make strobe-path`, `make crossed` | The DLL from preset and from D = T -+ 40 ps; the strobe path's table at one corner; every block's shortest bench at the crossed corners. |

The project needs `signoff`, the sign-off command installed on this machine, which judges every
figure against the specification's limits in signoff/bagsel.limits.toml. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending with its reason. CI (.ci/run) installs a Python environment from
requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), runs `make check`, prints
signoff/pending and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. ngspice 45, Yosys, Icarus Verilog,
Verilator and the ASAP7 kit are taken from the machine, and the flow bench uses the kit's
OpenROAD flow under $FLOW_HOME.

CI's time is set by its CPU. The last whole run on record, on commit e943bb7 with an empty HOME,
took 7026 s (117 minutes) on 8 cores. Each bench prints its CPU seconds, which were there, a corner,
2860 to 3356 s for the lane (its model stage, DLL lock and both transistor halves), 1093 to 1545 s
for the model bench, 1904 to 2324 s for the serializer, about 200 s for the slicer and 70 s for the
pad, and once 220 s for the logic and about 5550 s for the flow, most of it detailed routing.
signoff starts eight runs at once in the order of the specification's rows, so the flow began only
after about 50 minutes and set the end. This commit adds the 4 Gb/s band change and width run to
the serializer bench (about 1500 CPU s a corner), the transistor idle and the wakes to the model
bench (about 270 CPU s a corner) and a fourth planted fault, which runs the model bench again; it
routes the flow on four threads (the same routed result as on two) and drops the strobe path's
failed first try at ff. The whole CI on ba12798 (by hand, clean clone, empty HOME) took 8824 s
(147 minutes), the flow starting at 99 minutes. The measured time of each CI run is given with its landing.

## Status

The transistor lane with the differential strobe and the registered gearbox carries the PRBS both
ways at every corner with the codes that bagsel_ctrl finds on the link model there, and CI runs it
at every corner. The pad, serializer, slicer, DLL and logic benches meet their rows at every corner,
apart from the DLL's loop gain at ff_hot, and the logic is routed by the kit's OpenROAD flow with
no violation and positive slack at the slow and fast corners. With the wire loads of the DLL line
and serializer doubled (Doubled wire loads), the serializer still meets its width row at every
corner, but the DLL settles 6.3 ps late at ss and 3.7 ps early at ff_hot and its line passes no
clock at vctrl = 0 at tt, ss and ff, so signoff's lane at ss with doubled loads stops in its model
stage; by hand, with the codes of the ss lane, its write eye is 119.6 mV. The strobe receiver's
duty error exceeds its 4 ps budget when every device of its amplifier carries mismatch, and the
crossed corners show two faults of the DLL at ss, 0.665 V and 0 C and a return loss of 11.8 dB
with fast passives at ss. The planted flow slip (hold repair left out at the fast corner) is not
caught. The 4 Gb/s band meets its width row at tt and ss in CI and at ff_hot by hand, but at ff
the 4 Gb/s width run starts out of lock and gives no figure, and the DLL in that band settles
about 4 ps early at ss and ff_hot with a loop gain about twice band 0's. The model's first burst after 1 us and
20 us of idle is error-free at every corner, and the planted charge-pump fault (a hold that leaves
the down switch on) drives the line to its slow end in the idle. CI takes far longer than its aim of
30 minutes. Each open item has a row in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE; circuits/devices.sp holds the finfet wrappers with the junction rule |
| logic/ | bagsel_ctrl and the gearbox in SystemVerilog, the gearbox's synthesis script, the logic bench (logic/bench) and tests |
| model/ | The link model: channel, driver, DRAM, strobe and read path, DLL, ZQ, the front end that the logic bench drives, and the characterisation from block benches |
| channel/ | The channel's RLGC parameters, generator and ladder netlist, the DRAM pin model |
| benches/ | The command benches (lane with its model stage, serializer, pad, slicer), the DLL lock bench, the doubled-wire runner, block testbenches, measurement code, bring-up views, the crossed-corner runner |
| flow/ | The logic's layout: the OpenROAD flow's config.mk and SDC, the bench that runs the flow and times the routed design, and the routed picture's script |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases (model parameter sets and logic bench cases), tests/faults (planted test bugs) |
| doc/ | Datasheet, block reference, control logic, link model, design review, design notes, crossed corners, doubled wire loads, the results table and its generator, plots |
