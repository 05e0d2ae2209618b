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
Figures are from the `signoff run` of `make test` in a clean clone of commit b1757cf on
2026-12-21, over the corners tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -10 C) and
ff_cold (1.9 V, -10 C). dc8, cm and agree simulate the DAC array extracted from its layout
(capacitance only) with every other block as a schematic with junction areas and estimated wire
loads, and the controller in d_cosim with each output at the routed flow's delay for the
corner's supply. signoff's own table calls these runs "on the schematic", after the other
blocks. The model's figures come from the real-number model, whose parameters are block runs of
the same netlists at the same corner and mismatch sample.

| row | limit | result | corners | source | status |
|---|---|---|---|---|---|
| function_tt, endpoint error of eight DC inputs | at most 2 LSB | 0.661 LSB | tt | extracted array | met |
| linearity, the same at every corner | at most 2 LSB | 0.408 to 0.661 LSB | all four | extracted array | met |
| monotonic, least code step of the eight | at least 1 code | 56 to 57 codes | all four | extracted array | met |
| cm_move, comparator common-mode spread in a conversion | at most 40 mV | 5.59 to 5.78 mV | all four | extracted array | met |
| offset_sigma, 30 fixed-seed mismatch samples | at most 4 mV | 2.58 to 2.79 mV | all four | schematic | met |
| offset_sigma_stretch | at most 2 mV | 2.79 mV | all four | schematic | missed (stretch) |
| power, VDD and VREF at 20 MS/s | at most 1.2 mW | 0.298 mW | tt | extracted array | met |
| dnl, worst of 20 mismatch seeds | at most 0.6 LSB | 0.039 to 0.101 LSB | tt | model | met |
| inl_stretch, 20 seeds | at most 0.5 LSB | 0.056 to 0.109 LSB | tt | model | met (stretch) |
| sndr, 9.94 MHz at -0.5 dBFS, each of 20 seeds | at least 50 dB | 54.09 to 55.33 dB | ss_hot, ss_cold | model | met |
| agreement, model against transistors on the dc8 inputs | at most 1 LSB | 1 LSB, end codes equal | tt | model and extracted array | met |
| logic_bench, failing conversions of 1158 | 0 | 0 | none | controller and ideal model | met |
| logic_reset, unknown outputs after reset | 0 | 0 | none | controller in Icarus | met |
| flow_setup, worst setup slack at 240 MHz, slow and fast, 5 % derate | at least 0 ns | 0.503 ns | flow's own | OpenROAD | met |
| flow_hold, worst hold slack | at least 0 ns | 0.147 ns | flow's own | OpenROAD | met |
| flow_route, detailed-route violations | 0 | 0 | none | OpenROAD | met |
| comp_to_line, OUTP or OUTN to a DAC line at ss_n40C_1v60 with the derate | at most 1.2 ns | 1.029 ns | flow's own | OpenROAD | met |
| delays_current, committed bench delays against this flow run | at most 1 ps | 0.05 ps | flow's own | OpenROAD | met |
| settled, movement of TOPP - TOPN before decisions 2 to 9 | at most 0.25 LSB | 0.016 to 0.033 LSB | all four | extracted array | met |
| sample_lead, switch off before the first CLKC rise | at least 0.3 ns | 1.107 to 1.727 ns | all four | extracted array | met |
| undecided, decisions that set neither latch | 0 | 0 | all four | extracted array, d_cosim | met |
| dnl_corners, DNL over 20 seeds at each corner | at most 0.6 LSB | 0.037 to 0.120 LSB | all four | model | met |
| unresolved_decision | 0 codes | 0 codes | tt | d_cosim | met |
| bootsw_stress, largest voltage between two terminals of any switch device | at most 1.95 V | 1.870 to 1.944 V | all four | schematic | met |
| coverage (signoff/sar9_cdac.toml), 256 Cu/CT | at least 0.988 | 0.98941 to 0.99325 | all four | extracted array | met |

`signoff run` ends in SIGNOFF PASS on both `signoff/sar9.toml` and `signoff/sar9_cdac.toml`.
The array is DRC clean in the kit's KLayout deck and Magic's rules, and LVS matches its 510
units and 31 ports. All four planted faults are caught: a split pair's *b* half on its *a*
half's driver line (cm_move 116.9 to 117.3 mV), line 11's pull-up drawn a quarter as wide (dnl 0.60 to 0.90
LSB), a unit's bottom plate on its neighbour's line (LVS of the array), and a *b* half latched
from the wrong comparator output (1101 failing conversions in logic_bench). The whole
`.ci/run` took 16.0 minutes on 8 cores (76 CPU minutes). A run of dc8 took about 4.4 and
cm 2.2 minutes of wall time while sharing the cores, a model sample 13 s, and the flow 3.3
minutes.

The decision loop is one latch in the controller. The routed design takes 1.029 ns from a
comparator output to a DAC line at ss_n40C_1v60 with the 5 % derate. At ss_cold a decision
reaches the line-14 driver gate 1.83 ns after its CLKC rise and the largest step settles in
1.28 ns, which leaves about 1 ns before the next decision, with the drivers at 140 um pull-ups
on the largest lines and sar9_decap back to 23 plates. The controller's own power at tt is 0.60 mW (OpenSTA with the
testbench's port activity). Only the stretch offset row is missed. The open items are in
`signoff/pending`.

The dc8 codes at tt are below. The inner inputs sit 2.5 to 5.5 LSB from the major transitions,
on the side where a late DAC step would flip the decision, and the first conversion after reset
is converted and left out of the line. The model gives 5, 68, 132, 189, 323, 380, 444 and 506 on
the same inputs. Its end codes equal the transistors', and inputs 4 and 5 sit within 0.15 mV of
a threshold on transistors, so they differ by one code.

| ideal code | 300.5 (after reset) | 7.7 | 69.5 | 133.5 | 189.5 | 323.5 | 379.5 | 443.5 | 504.3 |
|---|---|---|---|---|---|---|---|---|---|
| code at tt | 300 | 5 | 68 | 132 | 188 | 324 | 380 | 444 | 506 |

`doc/datasheet.rst` is the datasheet. The block figures behind these rows, with the crossings of
the specification's ranges, are in `doc/blocks.rst`, the review of the plan and of the design in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`. Every open item
is in `signoff/pending`, which `make test` prints.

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
