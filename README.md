# coolbeam-frontend

## 1 Design

coolbeam-frontend is a photodiode receiver for a microcontroller. It converts the current of an on-chip 650 nm photodiode into a voltage for the on-chip ADC, whose 1 pF input it drives directly. Two transimpedance ranges, 25 kOhm and 2.5 kOhm, are selected by a pin. The design is on IHP SG13G2 with sg13_lv devices, for 1.08 V to 1.32 V and -40 C to 85 C.

A PMOS-input cascoded common-source amplifier is closed by rppd feedback, and the ADC load sets its dominant pole. The photodiode cathode is the amplifier input. An NMOS source follower drives the anode with a copy of the input signal, taken through a MIM coupling capacitor, so the junction capacitance sees little AC voltage and is largely removed from the input node. This bootstrap is what lets a single gain stage reach the bandwidth. A bias block takes a 10 uA bench current and holds a half-scale replica of the amplifier in unity feedback, whose output REF is the dark level of OUT and the ADC reference. A second replica sets the cascode bias VBC and, through a divider, the anode level. A small NMOS clamp holds IN from below during an overload, against a replica level 0.1 V under the dark input, and carries only a leakage of nanoamperes in normal operation. The low-range branch is switched in by a transmission gate at the output end of its resistor.

```
                 VDD
                  |
        +---------+----------------------------------+
        |  amplifier  M1 (PMOS in), M2 (cascode),    |
 IN o---+--> gate     M3 (NMOS load), MCL (clamp)    +---o OUT --> ADC (1 pF)
 (PD_K) |                                            |
        |   feedback: 25k || Cf_h  ------------------+
        |             Rl  || Cf_l --[T-gate, RANGE]--+
        |
        +--||-- G --+ follower M4 (NMOS SF), M5 (sink, filtered bias)
          Cc    |   |            |
             rhigh  +--[hold, BOOT_DIS]
                |                |
               VGB            ANODE o (PD_A)
        bias: IBIAS -> VBN, VBNF; replica amplifier -> REF;
              second replica -> VBC -> divider -> replica follower -> VGB;
              clamp replica -> VCL
```

The ports of the top level, coolbeam_frontend in spice/coolbeam_frontend.spice, are given in the following table.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IBIAS | input | bench current, 10 uA into the pin |
| PD_K | input | photodiode cathode, amplifier input |
| PD_A | output | photodiode anode, follower output |
| OUT | output | signal to the ADC input (1 pF) |
| REF | output | dark level to the ADC reference input (1 pF) |
| RANGE | input | 1 selects 25 kOhm, 0 selects 2.5 kOhm |
| BOOT_DIS | input | 1 holds the follower gate at VGB |

The range-control logic, range_ctrl in rtl/range_ctrl.sv, synchronises the range and bootstrap requests to the 100 MHz ADC clock, drives RANGE and BOOT_DIS, and withholds ready for 32 clock periods after each change, while OUT settles. A Verilog-A model, model/coolbeam_frontend.va, takes its parameters from transistor block benches and runs the long THD and dynamic-range sweeps.

## 2 Results

The datasheet, doc/datasheet.rst, tabulates every row of signoff/coolbeam.toml at its worst corner with its margin, together with range switching, output levels, the bootstrap-off figures, distortion and dynamic range. Its tables are generated from the whole sign-off run named at their head (make datasheet). The amplifier, the follower and the feedback network are drawn in Magic (layout/) and simulated as extracted netlists. The bias block stays a schematic with junction areas and estimated wire loads, and signoff labels the figures "met on the schematic" for that reason, although the three drawn blocks were extracted in every run.

In the clean-clone CI run of commit e1aa586 on 2026-12-22, `signoff run signoff/coolbeam.toml` ended in SIGNOFF PASS with all 33 items of its spec check met at the six corners. The main figures of that run, each at its worst corner, are given in the following table.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| High-range bandwidth (bw_high) | at least 60 MHz | 75.6 MHz | ss_hot |
| Low-range bandwidth (bw_low) | at least 150 MHz | 199.2 MHz | ss_hot |
| THD, 4 MHz, 6 uA peak-to-peak (thd_high) | at most -40 dBc | -63.3 dBc | ss_hot |
| Input noise, 1 kHz to 60 MHz (noise_high) | at most 20 nA | 10.3 nA | ff_hot_low |
| Phase margin, high and low range | at least 55 deg | 61.5 deg, 65.0 deg | ff_hot |
| Dark offset, 30 samples | within 15 mV | 5.52 mV | tt |
| Power | at most 4 mW | 1.63 mW | tt |
| Model bandwidth error, high and low range | within 10 % | +0.74 %, +0.20 % | tt |
| range_ctrl bench failures and reset unknowns | 0 | 0, 0 | RTL |
| range_ctrl slack at slow and fast corners, 5 % derate | at least 0 ns | 0.617 ns, 0.229 ns | routed |
| Detailed-route violations | 0 | 0 | routed |
| ready after OUT settles (project's own) | at least 0 ns | 189 ns | ss_hot |

The analog configurations amplifier, follower and feedback each simulate one drawn block with the others as schematics. Their bandwidth rows are met by the figures but stay open in signoff/pending, because signoff holds them open while the other cells have no layout. signoff/pending lists every open row with its figure and reason, and CI prints it.

## 3 Use

The project needs ngspice 45 with the IHP OSDI models and XSPICE d_cosim, xschem, Magic, Icarus Verilog, OpenVAF, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), GNU make, Python 3 with pip, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and the sign-off command `signoff`. signoff judges every row against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, the main job runs every bench at typical and prints its figures and rows:

    make results

The tests, as CI runs them, install the Python packages, build the netlists, layouts, the d_cosim view of range_ctrl and the model, run the pytest tests and `signoff run` on every configuration in signoff/, and print the open items:

    make check

`.ci/run` calls `make check` after installing make where it is missing. A clean-clone CI run of commit c2a96ac on 8 cores with an empty HOME took 409 s of wall time on 2026-12-22 (the target is 30 minutes).

The other targets are given in the following table. None of them runs in CI.

| Target | Does |
|---|---|
| make model-sweeps | THD and dynamic-range sweeps on the model at tt, written to doc/model_runs.rst and doc/model_thd.png |
| make logic | range_ctrl bench and reset test in Icarus |
| make flow | range_ctrl through the stock OpenROAD flow, timed at both corners (doc/flow.rst) |
| make crossings | the crossings of the operating ranges (doc/corners.rst) |
| make pictures | layout pictures and the transimpedance plot in doc/ |
| make datasheet | the datasheet's tables from the last `signoff run signoff/coolbeam.toml` |

## 4 Folders

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: amplifier, follower, feedback, bias |
| layout | Magic Tcl scripts of the drawn blocks and the resistor marker script |
| spice | hand-written top level |
| rtl | range_ctrl and its d_cosim view |
| flow | OpenROAD configuration, constraints and the flow script of range_ctrl |
| model | Verilog-A model, its fit, the model bench and the long sweeps |
| benches | ngspice decks, the photodiode bench model and the shared testbed; benches/model holds the model's block benches, benches/logic the Icarus benches |
| scripts | Python measurements (bandwidth, THD, offset), the logic bench script and the pictures and datasheet tables |
| tests | pytest tests of the measurements and the fit, inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configurations, locked limits and the pending list |
| crossings | configuration of the crossing corners, run outside CI |
| doc | datasheet, model and flow notes, design review table, failure notes, corners and pictures |
