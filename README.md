# ALSIS: leakage-current temperature sensor macro on SKY130

ALSIS is a hard macro that reads die temperature beside an image-sensor pixel array: 0 to 70 °C
to ±5 °C after a one-point trim at 27 °C, from 1.62 to 1.98 V, with no bandgap and no external
reference, small and frugal enough to repeat at several sites. A bank of off pfets charges a MIM
capacitor from ground; a comparator trips when the capacitor reaches VREF = VDD − Vstack; a ring
oscillator clocks a 13-bit counter for the charge time. Leakage rises with temperature, so the
count falls: count ≈ A·exp(−B·T). The supply dependence is cancelled by ratio: the stack code
picks how fast Vstack rises with VDD, against the bank's DIBL and the ring's supply slope.

This is the first cut (issue 2): every block in kit transistors, the logic in SystemVerilog,
converting end to end, with a bench for every transistor row of the specification. Nothing is
drawn yet; the model, the B table, the logic's flow and the datasheet are not built
(`signoff/pending`).

## Block diagram

```
                         VDD 1.62..1.98 V
   wcode[2:0] ──┐                                        ┌── count[12:0]
   scode[2:0] ──┤   ┌──────────────────────────────────┐ ├── done
   start ───────┼──►│ alsis_ctrl  (rtl/alsis_ctrl.sv)  │─┴── overflow
   rst_n ───────┘   │ request latch, 2-flop syncs,     │
                    │ settle count, 13-bit counter,    │
                    │ width and stack decoders         │
                    └─┬──────┬──────┬────────┬─────▲──▲┘
               RSTCAP,SEG1..7│   EN  SEL0..7 ENRING│  │CMP
                      │      │      │        │  CLK│  │
                ┌─────▼──────┴┐ ┌───▼────────▼┐ ┌──┴──┴──────┐
                │ alsis_sense │ │ alsis_ref   │ │ alsis_ring │
                │ off-pfet    │ │ diode nfet  │ │ 5 stacked  │
                │ bank 2^k,   │ │ over a sink │ │ stages +   │
                │ 1 pF MIM,   │ │ rising with │ │ edge stage │
                │ reset stack │ │ VDD; NB     │ └────────────┘
                └──────┬──────┘ └──┬───────┬──┘
                       │VC     VREF│       │NB
                     ┌─▼───────────▼───────▼─┐
                     │ alsis_comp            │──► CMP
                     │ nfet pair, pfet load, │
                     │ inverter output       │
                     └───────────────────────┘
```

`top/alsis_core.spice` joins the four analog blocks (`cells/`, one block a file); the logic runs
beside it, co-simulated from the RTL through ngspice's d_cosim, or as sky130_fd_sc_hd cells in
SPICE (Yosys, `flow/gates.tcl`) for the supply bench.

## Results

RESULTS_TABLE

## Commands

The main job, one conversion at typical (tt, 27 °C, 1.8 V, width code 3, stack code 3) and its
count:

    make convert

The tests: the sign-off run of every row, then the pending list:

    make test

`make test` needs `signoff`, the project's sign-off command (on this machine's PATH), and
ngspice, Icarus Verilog, Verilator and Yosys; `.ci/run` installs what else it uses and calls
`make test`. The last line of `signoff run` decides: only SIGNOFF PASS is signed off; SIGNOFF OPEN
means everything that failed stands in `signoff/pending` with its reason.

## Layout of the project

| folder | holds |
|---|---|
| `cells/` | the four analog leaf blocks, hand-written SPICE with the reason of each size beside it |
| `top/` | `alsis_core.spice`, the level above (included by benches, never listed as a cell) |
| `rtl/` | `alsis_ctrl.sv` (conversion control and counter), its d_cosim wrapper and its test bench; `logic.mk` |
| `flow/` | Yosys synthesis to kit cells and the gate-level SPICE writer |
| `model/` | `trim.py` (the tester's trim, steps 1, 2, 1′), `alsis_model.py` (the first-order trip model) |
| `benches/` | ngspice decks and command benches; `convlib.py` is the shared conversion runner |
| `signoff/` | `alsis.toml` (the configuration), the locked limits, block parts, `pending` |
| `tests/faults/` | deliberate test bugs, applied by the sign-off run to a copy of the project |
| `docs/` | `failures.md` (design failures, cause and fix), `review.md` (the design review's findings and what shows each handled) |
