# sar9

sar9 is a 9-bit, 20 MS/s differential SAR ADC in SKY130 for one receive channel of an in-probe
3-D ultrasound chip. The input is sampled on the top plates of a split-capacitor DAC through
bootstrapped switches. The six largest capacitors of each side are split in half, and after each
decision one half falls on the higher side while its twin rises on the lower side, so the two tops
move by equal and opposite steps and the comparator's input common mode stays fixed. Inverter
drivers supplied from the reference switch the bottom plates, a dynamic comparator (integrating
preamplifier and StrongARM latch) decides, and a synchronous SystemVerilog controller closes the
loop through one latch for each DAC line, whose D is the comparator output. The controller also
gates the comparator's clock CLKC on the same clock tree as those latches.

For time-gain compensation the input range shrinks in four steps of 3 dB, picked by GAIN[1:0]
between conversions. A second array B, drawn with a unit 3 % smaller, hangs on the same tops and
switches with array A at 0 and +3 dB, and holds its sampling state at +6 and +9 dB, so every step
of array A is halved there. The drivers' rail VREFD is put on VREF (0.9 V) or on VREFL (0.636 V)
by sar9_refmux, for the +3 and +9 dB steps. No switch sits on a top plate in any step, and the
common mode stays fixed in every step. GAINQ[1:0] goes out with each code and names its step.

Every analog block is a transistor-level schematic on the sky130A PDK, and the DAC unit array is
also drawn in Magic. The converter's benches simulate that array's extraction. The controller runs
inside ngspice through d_cosim with Verilator, goes through the stock OpenROAD flow on sky130hd,
and has a self-checking testbench and a reset test. The benches take each controller output at
the delay that the routed flow gives for it at the matching Liberty corner. A real-number
SystemVerilog model around the controller's RTL, fed by block runs at each corner and mismatch
sample, gives DNL, INL and SNDR. `doc/datasheet.rst` is the datasheet.

## Block diagram

```
VINP ─100Ω─[sar9_bootsw]─ TOPP ─┐                           ┌──────────────────────┐
                                ├─[sar9_comp]─ OUTP, OUTN ──┤ sar_ctrl             ├─ CODE[8:0], DONE, GAINQ[1:0]
VINN ─100Ω─[sar9_bootsw]─ TOPN ─┘      ▲                    │ (d_cosim, benches)   │◄─ CLK, RST_N, GAIN[1:0]
              ▲ SAMPLE      │          └─ CLKC ─────────────┤ clock gate inside    │
              │             ├─[sar9_cdac A]  2 x 255 Cu     └─┬───────────┬──────┬─┘
              │             │   bottom plates ◄─[sar9_drv] x 2 ◄─ lines A ─┘      │ SELL
              │             └─[sar9_cdacb B] 2 x 255 Cu, unit 3 % smaller         │
              │                 bottom plates ◄─[sar9_drv] x 2 ◄─ lines B ◄───────┤ (opened at 0 and +3 dB only)
VREF  ─10Ω─┐                                                                      │
           ├─[sar9_refmux]─ VREFD ─[sar9_decap]── supply of all four drivers ◄────┘
VREFL ─10Ω─┘
```

## Results

The rows and their limits are the specification's, with the project's own rows after them.
Figures are from the `signoff run` of `make test` in a clean clone of commit df0c5ca on
2026-12-21, over the corners tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -10 C) and
ff_cold (1.9 V, -10 C). dc8, cm, gains and agree simulate both DAC arrays extracted from their
layout (capacitance only) with every other block as a schematic with junction areas and
estimated wire loads, and the controller in d_cosim with each output at the routed flow's delay
for the corner's supply. signoff's own table calls these runs "on the schematic", after the
other blocks. The model's figures come from the real-number model, whose parameters are block
runs of the same netlists at the same corner and mismatch sample. The specification's rows run
at 0 dB, where both arrays switch.

| row | limit | result | corners | source | status |
|---|---|---|---|---|---|
| function_tt, endpoint error of eight DC inputs | at most 2 LSB | 0.408 LSB | tt | extracted arrays | met |
| linearity, the same at every corner | at most 2 LSB | 0.408 to 0.411 LSB | all four | extracted arrays | met |
| monotonic, least code step of the eight | at least 1 code | 56 to 57 codes | all four | extracted arrays | met |
| cm_move, comparator common-mode spread in a conversion | at most 40 mV | 5.29 to 5.65 mV | all four | extracted arrays | met |
| offset_sigma, 30 fixed-seed mismatch samples | at most 4 mV | 2.58 to 2.79 mV | all four | schematic | met |
| offset_sigma_stretch | at most 2 mV | 2.79 mV | all four | schematic | missed (stretch) |
| power, VDD, VREF and VREFL at 20 MS/s | at most 1.2 mW | 0.550 mW | tt | extracted arrays | met |
| dnl, worst of 20 mismatch seeds | at most 0.6 LSB | 0.053 to 0.100 LSB | tt | model | met |
| inl_stretch, 20 seeds | at most 0.5 LSB | 0.063 to 0.096 LSB | tt | model | met (stretch) |
| sndr, 9.94 MHz at -0.5 dBFS, each of 20 seeds | at least 50 dB | 54.01 to 55.01 dB | ss_hot, ss_cold | model | met |
| agreement, model against transistors on the dc8 inputs | at most 1 LSB | 0 LSB | tt | model and extracted arrays | met |
| logic_bench, failing conversions of 1158 | 0 | 0 | none | controller and ideal front | met |
| logic_reset, unknown outputs after reset | 0 | 0 | none | controller in Icarus | met |
| flow_setup, worst setup slack at 240 MHz, slow and fast, 5 % derate | at least 0 ns | 0.166 ns | flow's own | OpenROAD | met |
| flow_hold, worst hold slack | at least 0 ns | 0.123 ns | flow's own | OpenROAD | met |
| flow_route, detailed-route violations | 0 | 0 | none | OpenROAD | met |
| comp_to_line, OUTP or OUTN to a DAC line at ss_n40C_1v60 with the derate | at most 1.2 ns | 1.139 ns | flow's own | OpenROAD | met |
| delays_current, committed bench delays against this flow run | at most 1 ps | 0.05 ps | flow's own | OpenROAD | met |
| settled, movement of TOPP - TOPN before decisions 2 to 9 | at most 0.25 LSB | 0.010 to 0.228 LSB | all four | extracted arrays | met |
| sample_lead, switch off before the first CLKC rise | at least 0.3 ns | 1.311 to 1.794 ns | all four | extracted arrays | met |
| undecided, decisions that set neither latch | 0 | 0 | all four | extracted arrays, d_cosim | met |
| dnl_corners, DNL over 20 seeds at each corner | at most 0.6 LSB | 0.053 to 0.208 LSB | all four | model | met |
| unresolved_decision | 0 codes | 0 codes | tt | d_cosim | met |
| bootsw_stress, largest voltage between two terminals of any switch device | at most 1.95 V | 1.865 to 1.932 V | all four | schematic | met |
| rail_after_gain_change, VREFD 12.5 ns after SELL | at most 0.25 LSB | 0.0003 to 0.0158 LSB | all four | schematic | met |
| gain_step_1, +3 dB step against 0 dB | 2.7 to 3.3 dB | 3.016 dB | all four | extracted arrays | met |
| gain_step_2, +6 dB step | 5.7 to 6.3 dB | 5.880 to 5.916 dB | all four | extracted arrays | met |
| gain_step_3, +9 dB step | 8.7 to 9.3 dB | 8.896 to 8.914 dB | all four | extracted arrays | met |
| first_after_change, first conversion after a change against a settled one | at most 1 LSB | 0 to 1 LSB | all four | extracted arrays | met |
| dnl_g1 to dnl_g3, DNL of each step over 20 seeds | at most 0.6 LSB | 0.239, 0.189 and 0.205 LSB at worst | all four | model | met |
| sndr_g1 to sndr_g3, SNDR of each step, each of 20 seeds | at least 50 dB | 53.30, 51.92 and 50.54 dB at least | ss_hot, ss_cold | model | met |
| ends_g0 to ends_g3, codes of +/-0.97 of each step's full scale inside 1 to 510 | at least 0 codes of room | 2, 1, 4 and 2 codes at least | all four | model | met |
| coverage (signoff/sar9_cdac.toml), switched capacitance of both arrays over CT | at least 0.988 | 0.99032 to 0.99392 | all four | extracted arrays | met |
| unit_b (signoff/sar9_cdac.toml), array B's unit over array A's | 0.96 to 0.98 | 0.96884 to 0.97028 | all four | extracted arrays | met |

`signoff run` ends in SIGNOFF PASS on both `signoff/sar9.toml` and `signoff/sar9_cdac.toml`. Both arrays are DRC clean in the kit's KLayout deck and Magic's
rules, and each matches its schematic in LVS (510 units and 31 ports). All five planted faults are caught: array A's *b* half of line 13 on its *a* half's driver
line (cm_move), both of line 11's pull-ups a tenth as wide (dnl), a unit's bottom plate on its
neighbour's line (LVS of the arrays), a *b* half latched from the wrong comparator output and
array B's latches opened at +6 dB (both logic_bench). The whole
`.ci/run` took 74.6 minutes on 8 cores (391 CPU minutes), against the plan's aim of
30 minutes. The model bench takes about 2 CPU minutes a sample, because its DAC block run now
simulates both arrays and four drivers through four pairs of conversions, and the transistor
benches about 10 to 12.

The decision loop is one latch in the controller. The routed design takes 1.139 ns from a
comparator output to a DAC line at ss_n40C_1v60 with the 5 % derate, with 30 line latches on
each comparator output. At ss_cold the rail of both arrays' drivers has not quite recovered by
the next decision, and the top difference still moves by 0.228 LSB in the 0.3 ns before it
(settled row, limit 0.25). The controller's own power at tt is 1.01 mW (OpenSTA with the
testbench's port activity only). Only the stretch offset row is missed among the rows. The open
items, with the block budgets that the gain steps miss, are in `signoff/pending`.

The dc8 codes at tt are below. The inner inputs sit 2.5 to 5.5 LSB from the major transitions,
on the side where a late DAC step would flip the decision, and the first conversion after reset
is converted and left out of the line. The model gives the same eight codes.

| ideal code | 300.5 (after reset) | 7.7 | 69.5 | 133.5 | 189.5 | 323.5 | 379.5 | 443.5 | 504.3 |
|---|---|---|---|---|---|---|---|---|---|
| code at tt | 300 | 6 | 68 | 132 | 189 | 323 | 380 | 444 | 505 |

`doc/datasheet.rst` is the datasheet, with a section on the gain steps. The block figures behind
these rows, with the crossings of the specification's ranges, are in `doc/blocks.rst`, the review
of the plan and of the design in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`. Every open item is in `signoff/pending`, which `make test` prints.

## Interface

| pin | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | vcm ± 0.45 V | differential input, 1.8 Vpp full scale, 1 LSB = 3.52 mV |
| VREF | in | 0.9 V | DAC reference, fed through 10 Ω |
| VREFL | in | 0.636 V | second DAC reference for the +3 and +9 dB steps, fed through 10 Ω |
| GAIN[1:0] | in | 1.8 V | gain step of the next conversion, taken where SAMPLE rises: 0, +3, +6 and +9 dB |
| CLK | in | 1.8 V | 240 MHz, 12 cycles per conversion |
| RST_N | in | 1.8 V | controller reset, active low |
| CODE[8:0] | out | 1.8 V | offset binary, changes half a cycle before DONE rises |
| DONE | out | 1.8 V | high for one cycle when CODE is new |
| GAINQ[1:0] | out | 1.8 V | gain step of the conversion in CODE, loaded with it |
| SELL | controller to analog | 1.8 V | puts the drivers' rail VREFD on VREFL at +3 and +9 dB |
| VDD, VSS | supply | 1.7 to 1.9 V | analog supply |

## Tools

The project needs ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog, Magic, Netgen and
KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (the stock sky130hd platform), Tcl
8.6 with tcllib, the sky130A PDK under `PDK_ROOT`, and `signoff`, the project's sign-off tool.
`signoff run` ends with its verdict, and only a last line of SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the list in `signoff/pending`. The layout picture is
drawn by KLayout's Python module (`$PYTHON_EXE`) and ImageMagick, and the datasheet's plots by
gnuplot (Debian's gnuplot-nox) and ImageMagick, both outside CI.

## Commands

- `make sim` netlists the schematics, builds the controller for d_cosim and the array's layout,
  and runs the dc8 bench at the typical corner, printing the eight codes and the figures.
- `make test` builds everything from source, runs the tcltest cases of the measurement scripts,
  runs `signoff run` whole on every configuration in `signoff/` (`signoff/sar9.toml` and
  `signoff/sar9_cdac.toml`), and prints `signoff/pending`. CI runs it through `.ci/run`.
- `make layout` runs `layout/sar9_cdac.tcl` in Magic and writes `build/layout/sar9_cdac.gds` and
  `build/layout/sar9_cdacb.gds`, arrays A and B.
- `make bench-NAME CORNER=ss_cold` runs one bench of `signoff/sar9.toml` at one corner, and
  `make drv-step` is the drivers' settling run at ss_cold.
- `make -j8 blocks` runs every block bench at the four corners, and `make -j8 crossings` each
  block's shortest bench at the crossings of `corners/crossings.toml`, for `doc/blocks.rst`.
- `make layout-png` writes `doc/sar9_cdac.png`, and `make datasheet-plots` the datasheet's plots
  from a nominal model run at tt, with the four gain steps' SNDR against input amplitude
  (`doc/gain_steps_sndr.png`).
- `make model` builds the real-number model in Verilator (`build/model/model_run`), which the
  model and agree benches run. `make logic` runs the controller's testbench and reset test, and
  `make flow` its OpenROAD flow, as their benches do.
- `make ctrl-delays` runs the flow and writes `benches/ctrl_delays.spice`, the controller's
  delays that every bench takes, from its figures. The flow bench fails while the committed file
  differs from its own run, so this follows every change to the RTL, the SDC or the flow's
  configuration.
- `make spectrum` runs the whole converter on transistors with a 64-conversion near-Nyquist sine
  at tt (about 45 CPU minutes, outside CI), and the model on the same record.

## Repository

| folder | contents |
|---|---|
| xschem | leaf schematics |
| layout | the Magic script that draws the DAC unit arrays A and B |
| spice | sar9_analog, the converter level that wires the leaves (both arrays, four drivers, the reference mux) with kit cells |
| rtl | sar_ctrl and its d_cosim wrapper |
| model | the real-number model of the analog front, its converter and run tops, and the controller's testbench and reset test |
| flow | the controller's OpenROAD configuration, constraints and run script |
| benches | ngspice decks, one for each bench of the sign-off configurations, and the model's block runs in benches/model |
| scripts | Tcl measurement scripts run after the decks, the model, agree and logic commands, and the scripts that draw the layout picture and the datasheet's plots |
| tests | tcltest cases of the scripts with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| corners | the crossings of the specification's ranges, a configuration that only `signoff sim` reads, outside CI |
| doc | the datasheet, the block figures, the design review table, the design failure notes and the pictures |
