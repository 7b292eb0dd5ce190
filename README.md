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
| Sampling interval spread | 900 ps^2 | mean of two mismatch samples: 256 tt, 290 ss_cold, 479 ff_hot, 311 sf_cold, 217 fs_hot ps^2 | `intervals`, signoff sim, two samples a corner; CI runs 40 |
| Pulse survival at ss_cold | 0.70 | 0.945 and 0.938 in two mismatch samples | `intervals`, signoff sim; CI runs 40 |
| Read-back gain error, offset, gain spread, offset spread | 3%, 6 mV, 0.5%, 2 mV | 0.77%, 1.89 mV, 0.026%, 0.36 mV, worst of five mismatch samples at tt (trtol=1) | `readback`, signoff sim at tt; CI runs five samples at every corner |
| Readout settling to 0.5% | 90 ns | 35.5 tt, 39.9 ss_cold nominal | `settle` |
| Main loop, first and second CM phase margins | 55, 45, 45 deg | 65.9, 91.2, 76.5 deg tt, on the leaf through its generated loop-broken view | `loop` |
| Offset left unsettled by the reset | 1% (own row) | 0.10% and 1.96% in two mismatch samples at ss_cold (missed) | `settle` |
| Wake-up lock error | 50 ps | 47 tt, 178 ss_cold, 83 ff_hot, 129 fs_hot ps; ran away at sf_cold (missed, earlier CI run) | `wake` |
| Power-down current at ff_hot | 2 uA | 22.2 uA (missed): 21.6 analog, 0.68 logic from Liberty | `pd` |
| Select delay after the reference edge (SAR hold) | 3 to 8 ns | 3.9 tt, 6.9 ss_cold ns | `overlap` |
| Whole macro, 62.5 MHz sine SNDR | 40 dB at tt | no figure: one run at tt took 4,727 CPU s and its deck did not save the supply it measured against | `macro`, benches/macro.toml, outside CI |

Figures from `signoff sim` runs are schematic figures made while designing; the CI run prints its own,
which are the ones that count.

CPU time a run, measured at tt on a loaded machine: `intervals` about 43 s (one open-loop pass,
bypass and trtol=7, checked against reltol=1e-4 to within 1.8 ps^2 and 0.0012 of width ratio),
`readback` 335 to 363 s at trtol=3 (checked on four reads against reltol=1e-4: read values within
0.25 mV, 0.02 mV between cells; trtol=7 moved them by 1.1 mV and is not used), `macro` 4,727 s,
`settle`, `loop` and `pd` about a minute each. The macro's five runs do not fit a CI run beside the
rest, so that bench stays in benches/macro.toml until it is cheaper, and its rows are open.

## Use

```
make typ     # whole macro at 1.8 V and 27 C from lock: sine capture, readout of all 32 cells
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
