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
| Sampling interval spread | 900 ps^2 | mean of 40 mismatch samples: 466 tt, 519 ss_cold, 712 ff_hot, 549 sf_cold, 450 fs_hot ps^2 | `intervals`, CI run |
| Pulse survival at ss_cold | 0.70 | 0.855 lowest of 40 mismatch samples | `intervals`, CI run |
| Interval spread with the switched rail | 900 ps^2 | nominal 0.90 tt ps^2 (1.8 before the rail); mean of 2 mismatch samples 565 tt, 568 ss_cold ps^2, lowest width ratio 0.954 tt, 0.971 ss_cold; the 40-sample runs are not redone | `intervals`, signoff sim |
| Read-back gain error | 3% | 0.78 tt, 1.51 ss_cold, 0.89 ff_hot, 0.97 sf_cold, 1.04 fs_hot %, worst of five samples | `readback`, CI run |
| Read-back offset | 6 mV | 1.81 tt, 2.73 ss_cold, 1.99 ff_hot, 1.85 sf_cold, 1.75 fs_hot mV, worst of five samples | `readback`, CI run |
| Read-back gain spread | 0.5% | 0.043 tt, 0.186 ss_cold, 0.053 ff_hot, 0.116 sf_cold, 0.078 fs_hot %, worst of five samples | `readback`, CI run |
| Read-back offset spread | 2 mV | 0.38 tt, 0.63 ss_cold, 0.44 ff_hot, 0.40 sf_cold, 0.32 fs_hot mV, worst of five samples | `readback`, CI run |
| Readout settling to 0.5% | 90 ns | 42.8 tt, 45.8 ss_cold, 47.6 fs_hot ns; ff_hot and sf_cold not rerun since the series Miller resistors | `settle`, signoff sim |
| Main loop phase margin | 55 deg | 86.9 tt, 83.4 ss_cold; reset configuration 77.1 tt, 71.2 ss_cold | `loop` on the leaf through its generated loop-broken view, signoff sim |
| First- and second-stage CM phase margins | 45 deg | 104.9 tt, 107.8 ss_cold and 82.6 tt, 85.1 ss_cold | `loop`, signoff sim |
| Offset left unsettled by the reset | 1% (own row) | 0.44 and 0.55 ss_cold, 0.57 and 0.28 fs_hot, 0.09 and 0.21 tt % in two mismatch samples, against the bus after a held dummy phase | `settle`, signoff sim |
| Wake-up lock error | 50 ps | 40 tt, 52 ss_cold, 140 ff_hot, 90 sf_cold, 42 fs_hot ps (missed at three corners); 68 ps at tt with the maximum step halved to 0.5 ns (missed, 28 ps apart) | `wake`, signoff sim; the halved step as plain ngspice on the same generated deck |
| Wake-up from an empty loop capacitor, pd low, rst_n released | 50 ps | 58 tt ps (missed); park refills vctrl and the loop locks at the same period as `wake` | `wake_empty`, signoff sim |
| Pump up against down current, vctrl 1.00 to 1.10 V | 10% | 1.4 tt, 0.7 ss_cold, 3.2 ff_hot, 3.2 sf_cold, 2.2 fs_hot % worst over the range | `pump`, signoff sim |
| Detector overlap and static phase error | 200 to 300 ps, 30 ps | overlap 207 tt, 262 ss_cold, 186 ff_hot, 290 sf_cold, 177 fs_hot ps (missed at the two hot corners); static error 1.6, 13, 34, 12, 13 ps (missed at ff_hot) | `pfd_skew`, signoff sim |
| Line rail at the first launch | | 1.798 V tt (1.8 V supply), 1.618 V ss_cold (1.62 V), 54 ns after release | `wake`, signoff sim |
| Power-down current at ff_hot | 2 uA | 0.854 uA: 0.172 analog, 0.682 logic from Liberty; switched rails at 0.23 V (line) and 0.07 V (write drivers) | `pd`, signoff sim |
| Select delay after the reference edge (SAR hold) | 3 to 8 ns | 3.9 tt, 6.9 ss_cold ns | `overlap`, signoff sim |
| Whole macro, 62.5 MHz sine SNDR | 40 dB at tt | no figure: one run at tt took 4,727 CPU s and its deck did not save the supply it measured against | `macro`, benches/macro.toml, outside CI |

Figures marked CI run come from the whole `.ci/run` of this configuration on a clean clone (about 52
minutes of wall time on 8 cores); `signoff sim` figures come from single runs while designing.

CPU time a run, measured at tt on a loaded machine: `intervals` about 43 s (one open-loop pass,
bypass and trtol=7, checked against reltol=1e-4 to within 1.8 ps^2 and 0.0012 of width ratio),
`readback` 335 to 363 s at trtol=3 (checked on four reads against reltol=1e-4: read values within
0.25 mV, 0.02 mV between cells; trtol=7 moved them by 1.1 mV and is not used), `macro` 4,727 s,
`wake` about 10 minutes at its 25 ps step, `settle`, `loop` and `pd` about a minute each (every deck prints its own). The macro's five runs do not fit a CI run beside the
rest, so that bench stays in benches/macro.toml until it is cheaper, and its rows are open.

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
| Drivers, `overlap` | select gaps on / off, ns; edges after the reference edge, ns | 1.65 / 3.70; 3.5 to 7.5 | 2.63 / 5.62; 4.1 to 10.5 | 2.10 / 4.33; 5.2 to 10.4 |
| Power-down, `pd` | current, uA | 0.84 | 1.00 | 0.68 |

Four things stand out. The stage bench's vctrl search failed at ss_rc_low because it converged exactly
and then divided by zero; the bench is mended. The detector's overlap (186 ps) and static error
(34 ps) at ff_rc_high miss the design review's 200 to 300 ps and 30 ps, as at ff_hot. The drivers'
last select or reset edge comes 10.5 ns (ff_rc_high) and 10.4 ns (ss_rc_low) after the reference
edge, past the 3 to 8 ns that the SAR's hold time and the amplify phase were planned with; read
settling (52 ns at ff_rc_high, counted from the select's edge) still ends more than 30 ns before `valid` falls. The loop's lock error at ff_rc_high is 54 ps, as at ff_hot (51 ps), where the wake-up row is open. The last three are listed in `signoff/pending`.

## Use

```
make typ     # whole macro at 1.8 V and 27 C from power-down release: pulse and sine captures, both read out, doc/typ_captures.png
make test    # the project's own tests, then signoff run on every configuration in signoff/, then the pending list
make mc      # the mismatch rows of the line and the array at their corners and samples
```

## Tools

The project needs xschem, ngspice 45 with d_cosim and Icarus Verilog (ivlng), Icarus Verilog, Yosys
with read_slang, Python 3 with numpy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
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
