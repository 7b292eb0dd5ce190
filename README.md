# Skavo

Skavo is a 32-cell differential analog sampling memory for a detector front-end in SKY130. A
delay-locked line of 32 equal-delay stages writes the cells 1 ns apart, so the array holds a 32 ns
window of the input sampled at 1 GS/s. The delays are equal on the schematic row; on the extracted
row the write pulse widens along the line (see `layout_array` in signoff/pending). The window is then read out one cell at a time through a
flip-around amplifier into the 1.5 pF capacitor DAC of the chip's SAR converter. The macro has a
power-down pin and a sequencer in SystemVerilog that runs wake-up, capture and readout. The line
has two dummy stages after stage 32, and each writes a dummy cell that is never read, so that cells
31 and 32 see their neighbours' write starts on the input lines as the other cells do.

```
            clk_ref ─────────────┐
                                 ▼
 iref ─► bias ──► currents ─► launcher ─► stage 0 ─► stage 1 ─► … ─► stage 32 ─► stages 33, 34
            │                   ▲            │          │                │
            │                   │        fall(0)      tap 1 … tap 32     fall(32)
            │          run, park│            └─► PFD ◄──────────────────┘
            │                   │             (skip first)
            │                   │                 │ up, down
            │                   │                 ▼
            ├──────────────► charge pump ─► vctrl ─► vctrlp replica ─► every stage
            │
 inp, inn ─────────────► 32 differential cells (write on tap k) ─► read bus ─► amplifier ─► outp, outn
 vcm ──────────────────►        ▲ select k, reset, short (non-overlapping drivers)
                               sequencer (SystemVerilog, sky130_fd_sc_hd): pd, rst_n, trigger, ready, valid, cell
```

## Results

Every figure is from the schematic (leaf cells netlisted from xschem, junction areas from the kit's
symbols, wire loads estimated), nominal devices unless a sample is named. The bench and corner that
made each figure are given. Rows not met or not yet run are listed in `signoff/pending` with their
reason; that list is printed at the end of every CI run.

| Row or check | Limit | Figure | Run |
|---|---|---|---|
| Whole macro, 62.5 MHz sine SNDR | 40 dB at tt, 33 dB at every corner | 45.0 tt, 40.5 ss_cold, 42.6 ff_hot, 46.8 sf_cold, 42.8 fs_hot dB | `macro`, CI run |
| Active power at tt | 1.5 mW | 1.297 mW: 1.267 analog while the line runs (0.633 while reading) and 0.030 for the sequencer from the tt Liberty at the running state's simulated activity (0.046 while reading; the bound with every pin switching each period is 0.210) | `macro`, CI run |
| Sampling interval spread | 900 ps^2 | mean of 40 mismatch samples: 464 tt, 506 ss_cold, 747 ff_hot, 533 sf_cold, 446 fs_hot ps^2 | `intervals`, CI run |
| Pulse survival at ss_cold | 0.70 | 0.881 lowest of 40 mismatch samples (0.826 tt, 0.801 ff_hot, 0.887 sf_cold, 0.747 fs_hot, not judged there) | `intervals`, CI run |
| Last-stage pulse at or above the read-back's last write (own rows) | 2.38 tt, 2.55 ss_cold, 2.37 ff_hot, 2.55 sf_cold, 2.29 fs_hot ns | narrowest of 40 samples 2.390, 2.553, 2.371, 2.553, 2.293 ns | `intervals`, CI run |
| Read-back gain error | 3% | 5.42 tt, 3.19 ss_cold, 3.05 ff_hot, 2.41 sf_cold, 4.73 fs_hot %, worst of five samples (missed, pending) | `readback`, CI run |
| Read-back offset | 6 mV | 3.97 tt, 4.18 ss_cold, 4.08 ff_hot, 4.10 sf_cold, 4.23 fs_hot mV, worst of five samples | `readback`, CI run |
| Read-back gain spread | 0.5% | 1.25 tt, 0.69 ss_cold, 0.51 ff_hot, 0.42 sf_cold, 1.38 fs_hot %, worst of five samples (missed, pending) | `readback`, CI run |
| Read-back offset spread | 2 mV | 0.40 tt, 0.32 ss_cold, 0.39 ff_hot, 0.42 sf_cold, 0.39 fs_hot mV, worst of five samples | `readback`, CI run |
| Readout settling to 0.5% | 90 ns | 43.2 tt, 46.3 ss_cold, 41.9 ff_hot, 40.6 sf_cold, 48.2 fs_hot ns | `settle`, CI run |
| Main loop phase margin | 55 deg | 86.9 tt, 83.6 ss_cold, 83.3 ff_hot, 86.6 sf_cold, 82.6 fs_hot | `loop` on the leaf through its generated view, CI run |
| First- and second-stage CM phase margins | 45 deg | 101.0 to 107.6 and 82.9 to 87.7 over the five corners | `loop`, CI run |
| Output common mode after a 10 us supply ramp from 0 V, end of the wake's reset and cell 1's read (own row) | 50 mV | 14.3 tt, 10.2 ss_cold, 13.6 ff_hot, 5.9 sf_cold, 19.6 fs_hot mV | `powerup`, CI run |
| Offset left unsettled by the reset | 1% (own row) | worst of two mismatch samples 0.91 ss_cold, 0.26 fs_hot % | `settle`, CI run |
| Wake-up lock error, `iref` from a pfet mirror on `vdd` (6.26 uA at ss_cold) | 50 ps; 40 ps own row `wake_up_margin` (the plan's margin) | 1.5 tt, 29.2 ss_cold, 17.8 ff_hot, 1.8 sf_cold, 9.0 fs_hot ps (CI run); 17.9 ps at ff_rc_high (signoff sim) | `wake` |
| Power-down current at ff_hot, every pin counted, inputs at opposite full scale | 2 uA | 0.999 uA: 0.321 analog (vdd, inp, inn, vcm, iref, outp, outn by magnitude) and 0.678 logic leakage from the ff_100C_1v95 Liberty | `pd`, CI run |
| Write leads (plan, "Storage cells") | k+2 at least 4 write time constants ahead, k+3 at least 100 ps behind | k+2 7.1, 2.7, 9.8, 6.6, 0.5 time constants; k+3 80, 90, 64, 180, 38 ps ahead instead of behind (tt, ss_cold, ff_hot, sf_cold, fs_hot) | `write_path`, signoff sim, nominal |
| Wake-up from an empty loop capacitor, pd low, rst_n released | 50 ps | 38 tt, 58 ss_cold, 101 ff_hot, 115 sf_cold, 39 fs_hot ps after 1.6 us; locks at every corner, under 50 ps from period 48 to 65 (open, on the line before this landing's changes) | `wake_empty`, signoff sim |
| Sequencer bench failures (RTL and Yosys netlist) | 0 | 0 and 0 over 400 random scenarios, 284 complete readouts each | `logic`, signoff sim |
| Unknown sequencer outputs after reset (RTL and Yosys netlist) | 0 | 0 and 0 of 29,688 samples | `logic`, signoff sim |
| Sequencer through the stock OpenROAD flow, routed: violations | 0 | 0 (route DRC, unrouted nets, antenna nets) | `flow`, signoff sim |
| Worst setup and hold slack, ss_n40C_1v60 and ff_n40C_1v95 Liberty, 5% derate, after routing | 0 ns | setup 5.30 ns (slow), hold 0.097 ns (fast) | `flow`, signoff sim |
| Line rail at the first launch | | 1.798 V tt, 1.618 V at the 1.62 V corners, 54 ns after release | `wake`, signoff sim |
| Detector overlap and static phase error | 200 to 300 ps, 30 ps | overlap 230 tt, 255 ss_cold, 247 ff_hot, 269 sf_cold, 234 fs_hot ps; static error 5.0, 22.7, 4.3, 2.1, 15.4 ps | `pfd_skew`, signoff sim |
| Pump up against down current, vctrl 1.00 to 1.10 V | 10% | 3.4 tt, 5.3 ss_cold, 2.0 ff_hot, 7.7 sf_cold, 2.8 fs_hot % worst over the range, the up side the weaker at every corner | `pump`, signoff sim |
| Select and reset edges after the reference edge (the select's fall is the SAR hold) | 3 to 8 ns | first / last edge 3.59 / 7.45 tt, 3.72 / 7.60 ss_cold, 3.52 / 7.35 ff_hot, 3.63 / 7.30 sf_cold, 3.62 / 7.51 fs_hot ns; the select falls 3.52 (ff_hot) to 3.89 ns (ss_cold) after the edge; crossing corners below | `overlap`, signoff sim |
| Storage row DRC, LVS, extraction, layout fault | 0 errors, match, LVS catches the fault | pass (KLayout and Magic DRC, netgen LVS, extraction, `read_switch_off_bus`), area 86,411 um2 at a 28.0 um cell pitch | `signoff run signoff/skavo_store.toml`, SIGNOFF PASS |
| Read bus input capacitance, xp and xn (own row) | 250 fF | 224.0 and 225.4 fF at tt, 226.6 and 228.0 at ss_cold, 221.1 and 222.5 at ff_hot; outputs op and on 448.8 and 440.4 fF at tt | `bus` of skavo_store.toml, same run |
| xp against xn (own row) | 1% | 0.62% tt, 0.62% ss_cold, 0.63% ff_hot | `bus`, same run |
| Output-to-input coupling of the bus (own row) | 0.3% of 100 fF | 0.113% at each of the three corners | `bus`, same run |
| Read-back gain error on the extracted row | 3% | 1.58 and 1.58% at tt; 4.81 and 4.84% at ss_cold (missed) | `readback`, signoff sim, two samples at each corner |
| Read-back offset on the extracted row | 6 mV | 1.46 and 4.16 mV at tt; 1.32 and 3.44 mV at ss_cold | `readback`, same runs |
| Read-back gain and offset spread on the extracted row | 0.5%, 2 mV | 0.109 and 0.111%, 0.42 and 0.43 mV at tt; 0.96 and 0.97% (missed), 0.23 and 0.36 mV at ss_cold | `readback`, same runs |

Figures marked CI run come from the whole `.ci/run` on a clean clone of commit 81df912 with an empty
HOME, which ended SIGNOFF OPEN for skavo (the two read-back gain rows and model_agreement open, all on
the pending list) and SIGNOFF PASS for skavo_store. The commits after it change only the README, the
failure notes, the design review's ids and a pending row's text. The `signoff sim` figures come from single runs while designing. No run took more than 1.92 GB.

The macro bench starts the loop at each corner's locked vctrl with the sequencer's wake count cut to
2 periods and the trigger already high when `ready` rises, so the line launches at the reference edges
from 5 to 101 ns and the array holds the pulse launched at 101 ns. The input sine is held once that
window is written, and the run ends 2 ns after the SAR's 32nd sample (4.23 us). The wake from
power-down is the `wake` bench's. The sequencer's power comes from `benches/logic/activity.py`, which
runs the Yosys netlist in Icarus on the kit cells with unit delays and counts every net's toggles over
32 periods of the running state and 128 of the readout; `tools/logic_power.py` scales each pin's
Liberty energy by its net's toggle rate.

## CI time

The whole CI run above took 80.5 minutes of wall time and 576.2 CPU minutes (user and system time of
`.ci/run` and every process under it, build, pytest and the flow included, from `/usr/bin/time`) on
8 cores (`nproc` 8, AMD EPYC family 25 model 1, 24 GB), with nothing else running. The budget is the
sum of every run's CPU at most 400 minutes and the wall at most 60 minutes on this machine, with the
model's and the agreement's budgets (50 and 30 CPU minutes) counted in. With them this run comes to
656 CPU minutes, 256 over, and its wall time is 20.5 minutes over, so neither is met. The CI run of
af0333b took 519.8 CPU minutes and 74.8 minutes of wall time, and that of c687449 374.7 and 61.1;
`wake` at reltol=1e-4 now takes 123.1 CPU minutes against 81.7 at reltol=2e-3 in the run of af0333b.
The time goes to `readback`, then `intervals`, `wake` and `macro`.

| Bench | Runs | Seconds a run (ngspice's elapsed time) | Minutes in all | Settings |
|---|---|---|---|---|
| `intervals` | 200 | 28 to 86, median 40 | 137.4 | each corner starts at its locked vctrl, one pass (6 of 200 needed a second); 33 ps maximum step, bypass after an operating point solved without it, trtol=7, each crossing refined on a cubic; against reltol=1e-4, a 5 ps step, trtol=1 and no bypass on three samples at tt and three at ss_cold: spread within 5.8 ps^2, width ratio within 0.0015, widths within 4.2 ps |
| `readback` | 25 | 439 to 559, median 490 | 207.1 | tapered writes, the amplifier held in reset outside the readouts, a 16 ns maximum step, trtol=3; against reltol=1e-4, trtol=1 and a 4 ns step (tt, one sample, written 3.00 to 2.41 ns): reads within 1.05 mV (0.52 mV rms), gain within 0.19% and offset within 0.49 mV a cell, most of it made during the writes |
| `macro` | 5 | 946 to 1096, median 1065 | 87.1 | trtol=1, forced by the d_cosim sequencer; on the amplifier before its input ties, 90,747 iterations at tt against 114,649 for the 4.4 us run, SNDR 46.71 against 46.97 dB (removing the trigger's falling edge alone moved it by 1.5 dB) |
| `wake` | 5 | 1342 to 1549, median 1517 | 123.1 | reltol=1e-4 and a 25 ps maximum step, each crossing refined on a cubic; at ff_hot 12.5 and 6.25 ps steps read 17.6 and 17.0 ps against 17.8 (signoff sim); at reltol=2e-3 the step moved it by up to 9 ps |
| `settle` | 9 | 62 to 82, median 74 | 10.9 | trtol=1, a second run of each sample with the dummy phase held |
| `loop` | 5 | 9 to 16 | 1.0 | AC; one amplifier and one 32-cell bus for all four loops |
| `pd` | 1 | 86 | 1.4 | |
| `powerup` | 5 | 33 to 39, median 38 | 3.1 | trtol=1, a 16 ns maximum step, no initial condition |
| faults | 5 + 1 | | under 1 | the Miller-capacitor fault at `loop` on every corner, the logic fault at `logic` |
| `logic`, `flow`, skavo_store | 1 each | | a few | Icarus; the stock OpenROAD flow; Magic and KLayout DRC, netgen LVS, extraction and the bus bench |
| `model`, `agreement` (not built) | 10, 2 | 300, 900 (budget) | 50, 30 (budget) | |

## Crossing corners

Each block's shortest bench was run once, outside CI, at the corners where the ranges cross
(`signoff sim benches/crossings.toml BENCH --corner C`, nominal devices unless a sample count is
given): fast devices and 85 C at 1.62 V with low resistors and capacitors (ff_hot_lv), fast devices at
1.98 V and 85 C against high resistors and capacitors (ff_rc_high), and slow devices at 1.62 V and
-20 C against low resistors and capacitors (ss_rc_low). Slow and cold at 1.62 V is the ss_cold corner
of every CI run. These runs were made before the cell's `tgp` stage moved to `vdd` and
before the two written dummy cells were added, and were not repeated on the present circuit.

| Block, bench | Figure | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| Stage, `stage` | rise minus fall, ps | 8.3 | 7.9 | 2.0 (after the fix below) |
| Line, `intervals` | interval spread, ps^2 / width ratio | 569 mean of 40 / 0.776 lowest | 0.57 / 0.960 nominal | 1.25 / 0.973 nominal |
| Detector, `pfd_skew` | overlap / static error, ps | 236 / 8.9 | 247 / 25.9 | 255 / 22.5 |
| Pump, `pump` | worst up against down current, % | 4.0 | 1.8 | 5.3 |
| DLL, `wake` | lock error, ps | 25 | 17.9 (present circuit, reltol=1e-4; 54 before) | 15 |
| Amplifier, `amp_op` | smallest saturation margin (tail, first stage), V | 0.47, 0.51 | 0.77, 0.82 | 0.21, 0.18 |
| Amplifier, `loop` | read / reset / CM1 / CM2 phase margin, deg | 81.9 / 71.8 / 101.5 / 83.0 | 93.8 / 81.4 / 105.9 / 87.3 | 75.6 / 64.1 / 104.2 / 79.6 |
| Amplifier, `settle` | settling, ns / offset left by the reset, % (2 samples) | 43.2 / 0.16 | 52.0 / 0.93 | 34.1 / 0.53 |
| Cell, `write_path` | write time constant, ns | 0.085 | 0.035 | 0.180 |
| Cell, `droop` | droop over the hold, mV | 0.063 | 0.055 | 0.062 |
| Drivers, `overlap` | select gaps on / off, ns; edges after the reference edge, ns | 2.47 / 1.48; 3.61 to 7.31 | 2.61 / 1.66; 3.52 to 7.34 | 2.47 / 1.34; 3.72 to 7.62 |
| Power-down, `pd` | current, uA | 0.84 | 1.00 | 0.68 |

Three things stand out. The stage bench's vctrl search failed at ss_rc_low because it converged exactly
and then divided by zero; the bench is mended. The drivers' last edge came 10.5 ns (ff_rc_high) and
10.4 ns (ss_rc_low) after the reference edge while their delays were RC ramps, which follow the
resistor and capacitor corners. Their delays now come from ramps starved by the line's held vctrl and
vctrlp, and every edge lands 3.5 to 7.7 ns after the reference edge at every corner (the drivers' off
gap is now taken from the select's fall to the short, which turns on before the dummy). The loop's
lock error at ff_rc_high, 54 ps in these runs, is 17.9 ps on the present circuit (the pump's park
switch made hvt, `iref` from a pfet mirror, reltol=1e-4); the other crossing runs are listed in
`signoff/pending`. The detector and pump rows were rerun after the detector's timer gained its
P-starved half.

## Storage row layout

The 32 cells, the reset dummy, the read bus and the input lines are drawn as one leaf block,
`skavo_store` (netlist `spice/skavo_store.spice`), by the Magic script `layout/skavo_store.tcl`. The
script draws the storage cell once from the kit's own generators (`sky130::sky130_fd_pr__*_draw`, the
schematic's devices and sizes) and places 32 copies in one row at a 28.0 um pitch and one orientation,
so the row is 982.5 um long. The reset dummy sits at the left end, where the amplifier connects, and a
pair of dummy capacitors with both plates on vss closes each end of the row. The rail header and its
decoupling (`skavo_rail_array`) stay outside the block, in `spice/skavo_array.spice`, and reach it
through the `vsw` port.

A cell is four tiers stacked down the page, each a row of devices (pfets in one well, then nfets)
above its own channel of metal1 tracks:

| Tier | Devices | Tracks that run the whole row |
|---|---|---|
| read | the eight read switches | vdd, vss, vcm |
| write | the input transmission gates and the bottom-plate switches | inp, inn, vdd, vss |
| hold tie | the tie NOR and the plate ties to vcm | vdd, vss |
| write driver | the driver chain on vsw and the three park clamps | vsw, park, vdd, vss |

Every device terminal drops to its net's track on a metal2 column of its own, so wires can only meet at
a via that the script places. A net used in more than one tier meets on a metal2 link at the cell's
right end, past every device. The two storage capacitors sit under the read tier and reach its plate
tracks through four columns between the wells. Local tracks are 0.2 um wide on a 0.46 um pitch. tgp
has a spare slot on each side in every channel and the last link column, beside sel, because bp and
tgn swing against it and a close neighbour would load its driver twice over.

The read bus runs on metal3 above the read tier, in the order vss, xp, xn, vss, op, on, vss at a 1.6 um
pitch, and only the read switches' own drops reach it. Each drop runs to the upper track of its pair,
so every output drop crosses xp and xn alike and a differential output step couples no differential
charge into the inputs. In the read tier the select tracks come before the plate tracks, so every plate
drop crosses both lines of a select pair, whose edges are opposite. Elsewhere the plate tracks have
only each other, vss and vcm beside them, because an edge coupled into one top plate as its bottom plate
opens is sampled with it. The read switches and the bottom-plate switches are
ordered so that pbot and nbot, and xp and xn, have the same gate columns beside them. In the extraction
of cell 5, bp couples 1.96 and 2.00 fF into pbot and nbot and 1.18 and 1.20 fF into ptop and ntop, and
the net select charge into the two bottom plates differs by 0.02 fF.

| Port | Description |
|---|---|
| `wr1` ... `wr32` | write pulse of each cell (tap k) |
| `read1`, `read1b` ... `read32`, `read32b` | select of each cell and its complement |
| `rst`, `rstb`, `short`, `shortb` | reset dummy controls |
| `inp`, `inn`, `vcm` | input lines and bottom-plate reference |
| `xp`, `xn`, `op`, `on` | read bus: amplifier inputs and outputs |
| `vsw`, `park` | switched rail of the write drivers and the power-down clamp gate |
| `vdd`, `vss` | supplies, listed first because ngspice renames a node named like a parameter past about 100 ports |

![Left end of the storage row](doc/skavo_store.png)

`make layout` draws the row into build/layout (part of `make build`). `make pex` runs Magic's DRC,
extracts the row, matches it against the schematic with netgen and writes the extraction that signoff
simulates (`signoff extract`). The LVS views of the cells are their xschem netlists without the wire
estimates, because the drawn row carries its own wires. `signoff/skavo_store.toml` signs the row off
alone (DRC, LVS, extraction, its bus rows and the planted layout fault). `signoff/skavo.toml` still
simulates the row's schematic with the wire estimates, because the extraction is not good enough to
take into the design: its write-driver nets carry about 190 fF of wiring a cell, and with it the
macro at tt read 1.99 mW of active power and 33.3 dB, and the read-back at ss_cold missed gain error
and spread (figures above, `signoff/pending`). The drivers have to sit beside the switches they drive,
which is a new cell plan. `make layout-png` renders the left end
of the row into doc/skavo_store.png with KLayout.

## Use

```
make typ     # whole macro at 1.8 V and 27 C from power-down release: pulse and sine captures, both read out, doc/typ_captures.png
make test    # the project's own tests, then signoff run on every configuration in signoff/, then the pending list
make mc      # the mismatch rows of the line and the array at their corners and samples
make pex     # the storage row: Magic DRC, extraction, netgen LVS and signoff's extraction
make logic   # the sequencer bench and reset test in Icarus, on the RTL and the Yosys netlist
make flow    # the sequencer through the stock OpenROAD flow for sky130hd, with its violations and slack
```

## Tools

The project needs xschem, ngspice 45 with d_cosim and Icarus Verilog (ivlng), Icarus Verilog, Yosys
with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Magic and netgen, Python 3 with numpy, pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: stage, replica, pump, bias, amplifier, cell, dummy cell |
| `spice/` | levels above the leaves: detector, launcher, line, DLL, drivers, array, core, `skavo` |
| `rtl/` | the sequencer and its port view for d_cosim |
| `benches/` | one ngspice deck a bench; `benches/logic/` the sequencer's Icarus benches |
| `tools/` | the project's measurements: sine-fit SNDR, read-back gains and offsets, logic leakage |
| `flow/` | Yosys synthesis of the sequencer for its leakage; its route through the stock OpenROAD flow (config, SDC, report) |
| `layout/` | the Magic script of the storage row, its DRC and extraction scripts, the PNG renderer |
| `signoff/` | `skavo.toml`, `skavo_store.toml` (the drawn row), the copy of the locked limits, the pending list |
| `doc/` | design review, design failures, datasheet |
| `tests/` | tests of the measurements and their inputs |
