# tsense

tsense is an on-die temperature sensor IP for SKY130 image-sensor chips. A delta-VBE core makes a current proportional to absolute temperature, a relaxation oscillator turns it into a frequency of about 250 kHz at 27 C, and a counter counts the oscillator periods in a window of 150,000 cycles of the 10 MHz chip clock. The chip trims the count with a gain and an offset outside the IP. The analog blocks run on the 3.3 V rail with g5v0d10v5 devices, and the counter runs on the 1.8 V rail.

The threshold gap of the oscillator carries a PTAT tilt: a copy of the core current flows through a resistor of the same kind as the core resistor, between the vrefh pin and the high threshold. Both poly resistors of the kit rise with temperature, so no series mix of them can null the coefficient. The tilt cancels the bow that the resistor leaves in the count instead.

```
 vrefh --R_t--+-- vhi                               clk, rst_n
              |                                         |
        +-----+------------- tsense_core -------+       v
        | 3x3 pnp 1:8, cascoded NMOS pair,      | ichg  +------------------+
        | LV-cascoded PMOS mirror, R, start-up, | ----->| tsense_ramp      |
        | charge leg on the mirror, NMOS sinks  | idis  | steering, MIM,   |
        +---------------------------------------+ <-----| threshold select |
                         | icmp                         +--------+---------+
                         v                        sel (3.3 V)    | vcap, vth
                  +-------------+ <------------------------------+
                  | tsense_comp |---> tsense_shift (1.8 V) ---> osc ---> tsense_counter ---> count[15:0], valid
                  +-------------+
```

## Results

The core is drawn in Magic (layout/, one script a leaf; picture in doc/tsense_core.png). The figures below come from the last `signoff run signoff/tsense.toml`, with the drawn mirror, PTAT and legs leaves extracted and the start-up leaf, ramp, comparator and level shifter on their schematics with their estimated loads; the core-alone start-up comes from `signoff sim signoff/tsense_core.toml startup`, with all four core leaves extracted. The datasheet (doc/datasheet.rst) gives every figure at every corner, the crossings and the mismatch records.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| Oscillator frequency at 27 C, tt | 200 to 300 kHz | 244.2 kHz | extracted | whole |
| Counter result against frequency times window | 1 LSB | 0.91 LSB at worst (ss_cold), no edge lost or added | extracted | whole |
| Error after a two-point trim, worst corner | 2.0 C | 0.173 C (ff_hot) | extracted | trim |
| Error before trim at 27 C, mean and three sigma, tt | 10 C | -8.07 to +6.48 C (100 samples), -8.16 to +6.61 C (300 samples, `make untrimmed-300`, before the start-up leaf's reset latch) | extracted | untrimmed |
| Core, charge and discharge mirror ratio sigma, tt | 0.5% | 0.266%, 0.256%, 0.259% | extracted | mirrors |
| Analog supply current at 27 C, tt | 30 uA | 26.0 uA | extracted | current |
| Supply sensitivity at 27 C, worst corner | 0.5 C | 0.042 C (ss_cold) | extracted | supply |
| Start-up after a 10 us supply ramp, core current in the macro, worst corner | 20 us | 17.50 us (ss_cold) | extracted | startup |
| Start-up after a 10 us supply ramp, core current of the core alone, worst corner | 20 us | 17.75 us (ss_cold) | extracted, all four core leaves | startup of tsense_core.toml |
| Restart after vdda off for 2, 3, 4, 4.5, 5, 6, 10 and 20 us, and start with the pair gate charged, core current, worst corner (the project's rows) | 20 us | 17.12 us (ss_cold, 20 us off), 9.72 us (ss_cold) | extracted | restart, charged |
| Model frequency against the transistors at -40, 27 and 85 C, worst corner | 0.2% | 0.081% (ff_hot) | model against extracted | model |
| Period spread of the frequency figures, worst corner (the project's row) | 0.02% | 0.0041% (trim, tt) | extracted | whole, trim |
| Error after a two-point trim every 1 C from -40 to 85 C, one 15 ms window each, worst corner | 2.0 C | 0.23 C (tt) | model with the counter | `make records` |
| Step of one count, worst corner | | 0.098 C (ss_cold) | model | `make records` |
| Wiring in series with R and R_t (the project's aim) | 0.05% | about 0.03% and 0.01% | extracted with resistance | `make rc` |
| Noise of one reading, estimate from .noise | | 0.053 to 0.058 C rms | extracted | noise (ss_cold with the trim bench's slope) |
| Failed checks of the counter bench, unknown outputs after reset | 0, 0 | 0, 0 | RTL and model | logic |
| Counter through the stock OpenROAD flow: violations, least setup and hold slack | 0, 0 ns | 0, 3.67 ns, 0.18 ns | routed layout | flow |

The model rows come from the real-number model of the core and oscillator (rtl/tsense_model.sv), fitted by the model bench at each corner from block runs. Rows that are not met yet, and every part not built yet, are listed in signoff/pending, which CI prints. It holds the oscillator's layout and the macro's top layout, which are not built yet. The crossings of the ranges are met on the schematic (datasheet, section 6.2).

## Tools

The project needs these tools on the PATH, with the sky130A kit under PDK_ROOT:

- `signoff`, the project's sign-off command. It judges every row of the configurations in signoff/ (signoff/tsense.toml and signoff/tsense_core.toml) against the locked limits and the project's own rows, and runs DRC, LVS and extraction of the drawn leaves. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with XSPICE and the Icarus d_cosim library, xschem, Icarus Verilog, Magic, Netgen and KLayout, Tcl 8.6 with tcltest, and GNU make.
- OpenROAD, Yosys and OpenSTA (sta), with the OpenROAD flow scripts in FLOW_HOME, for the counter's run through the stock flow of the sky130hd platform.
- gnuplot, for `make plots` only (Debian's gnuplot-nox); CI does not use it.

## Use

Two commands do all the set-up on a fresh machine:

```
make sim      # the whole macro with the counter at 27 C typical: prints the count and the reading
make check    # the tests of the measurement code
```

`make signoff` runs `signoff run signoff/tsense.toml`. CI runs `signoff run` whole on every configuration in signoff/; the limits files there are included by the configurations and not run alone. `make sim TEMP=85 CORNER=ff_hot` runs the whole macro at another temperature and corner and prints the count and the reading with the default gain and offset, before the chip's trim (190 C at 85 C and ff_hot, whose frequency is 31% above that of tt). The default gain and offset assume a source of 2 kOhm at each reference, as every bench drives them, and a stiffer reference reads lower before trim (datasheet, section 3). `make layout` builds the GDS of the drawn leaves into build/gds. `make trim-default` renews scripts/trim_default.tcl, the default gain and offset of the untrimmed reading. Renew it, and commit it with the change, whenever a change to the core, the legs, the oscillator or their layouts moves the frequency at tt: the trim bench's default_drift row fails at tt once the stored default reads more than 0.1 C off the run's own two-point line at 27 C. Four records run outside CI: `make crossings` (every block bench at the crossings of the ranges, crossings/crossings.toml, on the schematic), `make untrimmed-300` (the untrimmed bench with 300 samples at tt), `make records` (the model fitted at every corner, run with the counter every 1 C from -40 to 85 C) and `make rc` (the PTAT leaf extracted with resistance, extract/ptat_rc.toml, which prints the wiring in series with R and R_t). `make plots` runs `make records`, the trim bench at every corner and the untrimmed bench at tt, and draws the datasheet's pictures from them and from the GDS.

## Tree

| Folder | Contents |
|---|---|
| cells | device lists of the leaf cells, each device with the reason for its size |
| xschem | the leaf schematics, typed out from cells/ by xschem/schematic.tcl, and xschem/wires.tcl, which adds a leaf's estimated wire loads to a second netlist |
| spice | the macro level above the leaf cells and the estimated loads of the routes between leaves, hand-written |
| layout | one Magic Tcl script for each drawn leaf of the core, and the drawing primitives that they share |
| rtl | the counter and the real-number model of the core and oscillator, in SystemVerilog |
| flow | the counter's script for the stock OpenROAD flow, and its timing constraints |
| benches | ngspice testbenches, one for each row and one for each block, and the SystemVerilog benches of the model and the counter |
| scripts | the measurement code, the trim and model benches, the counter's bench runner, the full transfer, the generated default trim and the datasheet's pictures |
| signoff | the sign-off configurations of the macro and the drawn core, the locked limits and the pending list |
| crossings | the configuration of the block benches at the crossings of the ranges, run outside CI |
| extract | the configuration and reference unit of the resistance extraction of the PTAT leaf, run outside CI |
| tests | tcltest tests of the measurement code and of the flow script's report readers, their inputs (cases), and the planted circuit and layout faults |
| doc | the datasheet, the design review and the design notes of each block |

The schematics in xschem/, scripts/trim_default.tcl and the PNG pictures in doc/ are generated and committed with their generators; the Makefile remakes them. GDS and extraction output are built into build/ and never committed.
