# BAGSEL

BAGSEL is the DQ slice of a DRAM controller PHY: one data bit and its strobe at 8 Gb/s with
pseudo-open-drain (POD) signalling, designed at transistor level on the ASAP7 lvt FinFET models in
ngspice 45. A DLL of eight current-starved stages locks to one period of the 1 GHz serialiser clock,
and its eight phases, 125 ps apart, cut each byte into bits with no faster clock. A segmented POD
driver sends the bits and terminates the line on reads. Reads are sliced by two StrongARM latches
against a trained reference, clocked on both edges of the received strobe through a switched-load
delay line, and deserialised into bytes. A 4 Gb/s half-speed mode and an idle state that keeps its
trained codes are planned but not built yet.

```
tx_word[15:0] -> gearbox (2:1) -> serializer <- ck0..ck7 <- dll_line <- ser_clk
                                      |                       ^ vctrl
                                      v              dll_pd -> dll_cp <- bias <- iref
                                   driver (pull-up and pull-down legs, termination)
                                      |
                                     DQ pad == package + microstrip == DRAM pin (48 ohm)
                                      |
vref_ladder -> vref -> slicer even/odd <- dqs_delay <- dqs_receiver <- DQS pad
                           |
                      deserializer (strobe domain, 1:4 a slicer) -> byte on ck0 or ck4
                           |
                      gearbox (1:2) -> rx_word[15:0]
```

DQS is sent by a second serializer and driver of the same cells, fed the pattern 01010101 on writes.

## Results

Every figure below comes from the schematic (no layout is drawn yet). *CI 381cf0c* is the
sign-off run that CI made (`signoff run signoff/bagsel.toml`, whole) on commit 381cf0c; its lane
at tt read every bit right but wrote 24 errors, because the bench then launched each write word
just after a word_clk edge, where it races the serializer's byte load (Design notes, Lane and benches). The
write figures come from *lane write at tt*, the lane bench's deck of the following commit, with
the words launched midway between word_clk edges and the codes and locked DLL of that CI run,
simulated for the write alone (14 ns) and measured by benches/lane.py. The sign-off run of this
commit is CI's; its report is build/signoff/bagsel/report.json. The other rows name their run.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Write burst errors at tt, 63-bit PRBS6 + 1 bit, 8 Gb/s | 0 of 64 | 0 | lane write at tt |
| Read burst errors at tt, compared at a fixed latency after rd_en | 0 of 64 | 0 | CI 381cf0c, lane bench at tt |
| Bits compared, write and read | 128 | at least 126 | CI 381cf0c, lane bench at tt |
| Write eye height at the DRAM pad, tt | 146.2 mV | (90 mV at ss) | lane write at tt |
| DQ write-path energy (DLL, DQ serializer, DQ driver, DRAM termination), tt | 0.320 pJ/bit (0.285 of it the DRAM's termination) | at most 1.2 | lane write at tt |
| Codes found by the bench's search at tt: ZQ pull-up, pull-down, VREF, DQS delay | 28 (49.7 ohm), 28 (50.4 ohm), 35 (0.521 V), 11 with a shift of one bit (185.6 ps, rise minus fall -20.8 ps) | | CI 381cf0c, lane bench at tt |
| Serialised bit width error, worst of 010, 101, isolated and PRBS bits, driver input and pad | 5.81% tt, 7.76% ss, 6.00% ff, 7.32% ff_hot | at most 10% of a UI | CI 381cf0c, serializer bench |
| Pad edges 20 to 80%, rise and fall, into the DRAM's termination | 11.9 and 11.4 ps tt, 15.8 and 16.6 ps ss, 9.5 and 8.7 ps ff, 10.3 and 10.0 ps ff_hot | 30 ps or faster at ss (design review R8) | CI 381cf0c, serializer bench |
| DLL: cycles to settle within 4 ps from preset; from D = T - 40 ps and T + 40 ps | tt 147, 61, 69; ff 117, 44, 56; ss and ff_hot never (static error -9.85 and -4.90 ps) | | CI 381cf0c, serializer bench |
| Channel S21 at 4 GHz (DQ), ngspice .ac read with scikit-rf | -5.99 dB | -6 dB +- 0.3 dB | tests/test_channel.py |
| Far-end crosstalk of each aggressor, share of its swing | 0.050 | 0.05 | tests/test_channel.py |
| DQS delay line at tt: code 0, code 63, largest step, rise minus fall | 121.8 ps, 312.6 ps, 3.7 ps, under 1 ps | monotonic, step under 6 ps at ss | benches/dqs_delay/sweep.py --corner tt, driven by a square wave |

In the same CI run the lane at ff and ff_hot read every bit right (0 of 64) and, like tt, wrote
with the byte-load race (24 and 26 errors); at ss it stopped in the strobe-code search (the strobe
path's least delay, 206 ps, is past the 187.5 ps target, and codes from 32 up swallow the strobe's
short pulses).

Bit counts are those simulated; a burst of 64 bits says nothing about a low error rate.

![Write eye at the DRAM pad, tt, from lane write at tt (drawn by benches/lane.py --replot)](doc/plots/lane_eyes_tt.png)

![Channel insertion loss](doc/plots/channel_loss.png)

## Use

| Command | What it does |
|---|---|
| `make lane` | The transistor lane at tt (`CORNER=ss` for another corner): a PRBS write burst to the DRAM and a read burst back, through pads, package and channel. It prints the figures and writes the eye plots to doc/plots. |
| `make check` | The tests, then `signoff run signoff/bagsel.toml`, whole. |
| `make lane-bring-up` | The same lane with every block as its bring-up view (benches/behavioural), used to close the lane before the transistor blocks. |

The project needs `signoff`, the sign-off command installed on this machine, which judges every
figure against the specification's limits in signoff/bagsel.limits.toml. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending with its reason. CI (.ci/run) installs a Python environment from
requirements.txt (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb), runs `make check`, prints
signoff/pending and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`. ngspice 45, Yosys, Icarus Verilog and
the ASAP7 kit are taken from the machine.

## Status

The first whole transistor lane carries data at the typical corner. The logic (bagsel_ctrl) does
not exist yet, so the ZQ, VREF and DQS-delay codes, the read phase and the strobe's bit shift
come from a search in the lane bench script itself (benches/lane.py): DC operating points of the
driver for ZQ, of the ladder for VREF, and a transient of the strobe path for the delay code. The
serializer's width row holds at every corner. At ss the lane stops in that strobe-code search,
and the strobe path misses its duty-cycle budget (signoff/pending: dqs_receiver_duty). The
half-speed mode, idle, the model, the logic, the pad and slicer benches and the layout flow are
open, and each open item has a row in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One block a file, hand-written SPICE; circuits/devices.sp holds the finfet wrappers with the junction rule |
| logic/ | The gearbox in SystemVerilog, its synthesis script and its tests |
| channel/ | The channel's generator and ladder netlist, the DRAM pin model |
| benches/ | The command benches (lane, serializer), the DLL lock bench, block testbenches, measurement code, bring-up views |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/faults (planted test bugs) |
| doc/ | Block reference, design review, design notes, plots |
