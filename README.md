# sar9

sar9 is a 9-bit, 20 MS/s differential SAR ADC in SKY130 for one receive channel of an in-probe
3-D ultrasound chip. The input is sampled on the top plates of a split-capacitor DAC through
bootstrapped switches. The six largest capacitors of each side are split in half, and after each
decision one half falls on the higher side while its twin rises on the lower side, so the two tops
move by equal and opposite steps and the comparator's input common mode stays fixed. Inverter
drivers supplied from the reference switch the bottom plates, a dynamic comparator (integrating
preamplifier and StrongARM latch) decides, and a synchronous SystemVerilog controller with a
set-only latch for each decision drives the DAC directly.

Every analog block is a transistor-level schematic on the sky130A PDK. The controller runs inside
ngspice through d_cosim with Verilator.

## Block diagram

```
VINP ─100Ω─[sar9_bootsw]─ TOPP ─┐                           ┌────────────────────┐
                                ├─[sar9_comp]─ OUTP, OUTN ──┤ sar_ctrl           ├─ CODE[8:0], DONE
VINN ─100Ω─[sar9_bootsw]─ TOPN ─┘      ▲                    │ (d_cosim, benches) │
              ▲ SAMPLE      │          └─ CLKC = CLK and CONV ◄──────────────────┤
              │             │                                └──┬────────────────┘
              │      [sar9_cdac]  2 x 256 Cu                    │ DP[14:0], DN[14:0]
              │             │ bottom plates                     │
              │      [sar9_drv] x 2 ◄── kit buffers ◄───────────┘
VREF ─10Ω─[sar9_decap]──────┘ supply of the drivers
```

## Results

All figures are from the schematics (transistors with junction areas and estimated wire loads),
with the controller in d_cosim. None comes from an extracted layout or from the model, which do
not exist yet. RESULTS_TABLE

## Interface

| pin | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | vcm ± 0.45 V | differential input, 1.8 Vpp full scale, 1 LSB = 3.52 mV |
| VREF | in | 0.9 V | DAC reference, decoupled on chip by sar9_decap |
| CLK | in | 1.8 V | 240 MHz, 12 cycles per conversion |
| RST_N | in | 1.8 V | controller reset, active low |
| CODE[8:0] | out | 1.8 V | offset binary, changes half a cycle before DONE rises |
| DONE | out | 1.8 V | high for one cycle when CODE is new |
| VDD, VSS | supply | 1.7 to 1.9 V | analog supply |

## Tools

The project needs ngspice 45 with d_cosim, xschem, Verilator, Tcl 8.6 with tcllib, the sky130A
PDK under `PDK_ROOT`, and `signoff`, the project's sign-off tool. `signoff run` ends with its
verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the list in `signoff/pending`.

## Commands

- `make sim` netlists the schematics, builds the controller for d_cosim and runs the dc8 bench at
  the typical corner, printing the eight codes and the figures.
- `make test` builds everything from source, runs the tcltest cases of the measurement scripts,
  runs `signoff run signoff/sar9.toml` whole and prints `signoff/pending`. CI runs it through
  `.ci/run`.
- `make bench-NAME CORNER=ss_cold` runs one bench of `signoff/sar9.toml` at one corner, and
  `make drv-step` is the drivers' settling run at ss_cold.

## Repository

| folder | contents |
|---|---|
| xschem | leaf schematics, and in generate/ the Tcl that writes them |
| spice | sar9_analog, the converter level that wires the leaves with kit cells |
| rtl | sar_ctrl and its d_cosim wrapper |
| benches | ngspice decks, one for each bench of the sign-off configuration |
| scripts | Tcl measurement scripts run after the decks |
| tests | tcltest cases of the scripts, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review table and the design failure notes |
