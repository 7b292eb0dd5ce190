# Skavo

Skavo is a 32-cell differential analog sampling memory for a detector front-end in SKY130. A
delay-locked line of 32 equal-delay stages writes the cells 1 ns apart, so the array holds a 32 ns
window of the input sampled at 1 GS/s. The window is then read out one cell at a time through a
flip-around amplifier into the 1.5 pF capacitor DAC of the chip's SAR converter. The macro has a
power-down pin and a sequencer in SystemVerilog that runs wake-up, capture and readout.

```
            clk_ref ─────────────┐
                                 ▼
 iref ─► bias ──► currents ─► launcher ─► stage 0 ─► stage 1 ─► … ─► stage 32 ─► dummy stage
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
| Whole macro, 62.5 MHz sine SNDR | 40 dB at tt, 33 dB at every corner | 49.3 tt, 41.9 ss_cold, 51.7 ff_hot, 49.9 sf_cold, 44.2 fs_hot dB | `macro`, CI run |
| Active power at tt | 1.5 mW | 1.415 mW: 1.206 analog while the line runs (0.638 while reading) and 0.208 for the sequencer, an upper bound from the tt Liberty with every pin switching each period | `macro`, CI run |
| Sampling interval spread | 900 ps^2 | mean of 40 mismatch samples: 452 tt, 518 ss_cold, 705 ff_hot, 438 fs_hot ps^2; at sf_cold 17 of 40 runs gave no value (open, see `signoff/pending`), the other 23 average 535 ps^2 | `intervals`, CI run |
| Pulse survival at ss_cold | 0.70 | 0.879 lowest of 40 mismatch samples | `intervals`, CI run |
| Read-back gain error | 3% | 0.82 tt, 1.11 ss_cold, 0.89 ff_hot, 0.97 sf_cold, 1.03 fs_hot %, worst of five samples | `readback`, CI run |
| Read-back offset | 6 mV | 3.78 tt, 4.12 ss_cold, 4.06 ff_hot, 3.86 sf_cold, 3.69 fs_hot mV, worst of five samples | `readback`, CI run |
| Read-back gain spread | 0.5% | 0.048 tt, 0.180 ss_cold, 0.057 ff_hot, 0.107 sf_cold, 0.075 fs_hot %, worst of five samples | `readback`, CI run |
| Read-back offset spread | 2 mV | 0.37 tt, 0.50 ss_cold, 0.43 ff_hot, 0.39 sf_cold, 0.33 fs_hot mV, worst of five samples | `readback`, CI run |
| Readout settling to 0.5% | 90 ns | 42.8 tt, 45.8 ss_cold, 41.5 ff_hot, 40.3 sf_cold, 47.6 fs_hot ns | `settle`, CI run |
| Main loop phase margin | 55 deg | 86.9 tt, 83.4 ss_cold, 83.3 ff_hot, 86.5 sf_cold, 82.6 fs_hot | `loop` on the leaf through its generated loop-broken view, CI run |
| First- and second-stage CM phase margins | 45 deg | 101.2 to 107.8 and 81.1 to 86.6 over the five corners | `loop`, CI run |
| Offset left unsettled by the reset | 1% (own row) | 0.13 and 0.56 ss_cold, 0.02 and 0.23 fs_hot %, two mismatch samples, against the bus after a held dummy phase | `settle`, CI run |
| Wake-up lock error | 50 ps | 6 tt, 14 ss_cold, 51 ff_hot, 12 sf_cold, 10 fs_hot ps (open at ff_hot) | `wake`, CI run |
| Power-down current at ff_hot | 2 uA | 0.999 uA: 0.317 analog, 0.682 logic leakage from the ff_100C_1v95 Liberty | `pd`, CI run |
| Wake-up from an empty loop capacitor, pd low, rst_n released | 50 ps | 38 ps tt; other corners not run | `wake_empty`, signoff sim |
| Line rail at the first launch | | 1.798 V tt, 1.618 V at the 1.62 V corners, 54 ns after release | `wake`, signoff sim |
| Detector overlap and static phase error | 200 to 300 ps, 30 ps | overlap 207 tt, 262 ss_cold, 186 ff_hot, 290 sf_cold, 177 fs_hot ps; static error 1.6, 13, 34, 12, 13 ps (both open at the hot corners) | `pfd_skew`, signoff sim |
| Pump up against down current, vctrl 1.00 to 1.10 V | 10% | 1.4 tt, 0.7 ss_cold, 3.2 ff_hot, 3.2 sf_cold, 2.2 fs_hot % worst over the range | `pump`, signoff sim |
| Select and reset edges after the reference edge (the select's fall is the SAR hold) | 3 to 8 ns | first / last edge 3.59 / 7.45 tt, 3.72 / 7.60 ss_cold, 3.52 / 7.35 ff_hot, 3.63 / 7.30 sf_cold, 3.62 / 7.51 fs_hot ns; the select falls 3.52 (ff_hot) to 3.89 ns (ss_cold) after the edge; crossing corners below | `overlap`, signoff sim |

Figures marked CI run come from the whole `.ci/run` on a clean clone of commit d194f0c, which took 71
minutes of wall time on 8 cores while other runs shared the machine. The `signoff sim` figures come
from single runs of the same circuits while designing (the detector and pump figures from before the
switched rails were merged).

The amplifier's equalisers were widened and the `settle` bench moved to the drivers' present reset
timing after that run. With both, `settle` (signoff sim) gave 42.9 tt, 45.9 ss_cold and 47.7 fs_hot ns
of settling, and left 0.014 and 0.58% (ss_cold) and 0.080 and 0.17% (fs_hot) of the offset
unsettled; `readback` at tt gave 0.82% gain error, 2.74 mV offset, 0.044% gain spread and 0.39 mV
offset spread, worst of two samples (364 and 391 s a run), and `pd` 0.999 uA at ff_hot. The drivers
added devices ahead of the cells, so those two samples are other mismatch draws than the CI run's.

The macro bench starts the loop at each corner's locked vctrl with the sequencer's wake count cut to
4 periods, triggers as soon as `ready` rises, and holds the input sine once its window is written, so
the line runs for about 230 ns of the 4.4 us run; the wake from power-down is the `wake` bench's.

CPU a run in that CI run (ngspice's elapsed time on a shared machine, every deck prints its own with
`rusage all`):

| Bench | Runs | Seconds a run | Settings |
|---|---|---|---|
| `intervals` | 200 | 30 to 136, median 59 | one open-loop pass, bypass and trtol=7 (checked against reltol=1e-4: spread within 1.8 ps^2, width ratio within 0.0012) |
| `readback` | 25 | 299 to 488, median 377 | trtol=3 (checked on four reads against reltol=1e-4: within 0.25 mV, 0.02 mV between cells; trtol=7 moved them by 1.1 mV) |
| `macro` | 5 | 770 to 923 | trtol=1, forced by the d_cosim sequencer |
| `wake` | 5 | 572 to 599 | 25 ps maximum step |
| `settle` | 9 | 44 to 56 | trtol=1, a second run of each sample with the dummy phase held |
| `loop` | 5 | 37 to 55 | AC; peaks at 3.4 GB, over the 2 GB aim, because its four configurations each carry a 32-cell bus |
| `pd` | 1 | 58 | |

## Crossing corners

Each block's shortest bench was run once, outside CI, at the corners where the ranges cross
(`signoff sim benches/crossings.toml BENCH --corner C`, nominal devices unless a sample count is
given): fast devices and 85 C at 1.62 V with low resistors and capacitors (ff_hot_lv), fast devices at
1.98 V and 85 C against high resistors and capacitors (ff_rc_high), and slow devices at 1.62 V and
-20 C against low resistors and capacitors (ss_rc_low). Slow and cold at 1.62 V is the ss_cold corner
of every CI run.

| Block, bench | Figure | ff_hot_lv | ff_rc_high | ss_rc_low |
|---|---|---|---|---|
| Stage, `stage` | rise minus fall, ps | 8.3 | 7.9 | 2.0 (after the fix below) |
| Line, `intervals` | interval spread, ps^2 / width ratio | 569 mean of 40 / 0.776 lowest | 0.57 / 0.960 nominal | 1.25 / 0.973 nominal |
| Detector, `pfd_skew` | overlap / static error, ps | 212 / 14.9 | 186 / 34.1 | 262 / 12.9 |
| Pump, `pump` | worst up against down current, % | 0.97 | 3.17 | 0.75 |
| DLL, `wake` | lock error, ps | 25 | 54 | 15 |
| Amplifier, `amp_op` | smallest saturation margin (tail, first stage), V | 0.47, 0.51 | 0.77, 0.82 | 0.21, 0.18 |
| Amplifier, `loop` | read / reset / CM1 / CM2 phase margin, deg | 81.9 / 71.8 / 101.5 / 83.0 | 93.8 / 81.4 / 105.9 / 87.3 | 75.6 / 64.1 / 104.2 / 79.6 |
| Amplifier, `settle` | settling, ns / offset left by the reset, % (2 samples) | 43.2 / 0.16 | 52.0 / 0.93 | 34.1 / 0.53 |
| Cell, `write_path` | write time constant, ns | 0.085 | 0.035 | 0.180 |
| Cell, `droop` | droop over the hold, mV | 0.063 | 0.055 | 0.062 |
| Drivers, `overlap` | select gaps on / off, ns; edges after the reference edge, ns | 2.47 / 1.48; 3.61 to 7.31 | 2.61 / 1.66; 3.52 to 7.34 | 2.47 / 1.34; 3.72 to 7.62 |
| Power-down, `pd` | current, uA | 0.84 | 1.00 | 0.68 |

Four things stand out. The stage bench's vctrl search failed at ss_rc_low because it converged exactly
and then divided by zero; the bench is mended. The detector's overlap (186 ps) and static error
(34 ps) at ff_rc_high miss the design review's 200 to 300 ps and 30 ps, as at ff_hot. The drivers'
last edge came 10.5 ns (ff_rc_high) and 10.4 ns (ss_rc_low) after the reference edge while their
delays were RC ramps, which follow the resistor and capacitor corners. Their delays now come from
ramps starved by the line's held vctrl and vctrlp, and the row above is from those drivers: every
edge lands 3.5 to 7.7 ns after the reference edge at every corner (the drivers' off gap is now taken
from the select's fall to the short, which turns on before the dummy). The loop's lock error at
ff_rc_high is 54 ps, as at ff_hot (51 ps), where the wake-up row is open. The detector and the loop
are listed in `signoff/pending`.

## Use

```
make typ     # whole macro at 1.8 V and 27 C from power-down release: pulse and sine captures, both read out, doc/typ_captures.png
make test    # the project's own tests, then signoff run on every configuration in signoff/, then the pending list
make mc      # the mismatch rows of the line and the array at their corners and samples
```

## Tools

The project needs xschem, ngspice 45 with d_cosim and Icarus Verilog (ivlng), Icarus Verilog, Yosys
with read_slang, Python 3 with numpy, pytest and matplotlib, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only the last line of `signoff run`, SIGNOFF PASS, is signed off; SIGNOFF
OPEN means that everything that failed is on the pending list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: stage, replica, pump, bias, amplifier, cell, dummy cell |
| `spice/` | levels above the leaves: detector, launcher, line, DLL, drivers, array, core, `skavo` |
| `rtl/` | the sequencer and its port view for d_cosim |
| `benches/` | one ngspice deck a bench |
| `tools/` | the project's measurements: sine-fit SNDR, read-back gains and offsets, logic leakage |
| `flow/` | Yosys synthesis of the sequencer for its leakage |
| `signoff/` | `skavo.toml`, the copy of the locked limits, the pending list |
| `doc/` | design review, design failures, datasheet |
| `tests/` | tests of the measurements and their inputs |
