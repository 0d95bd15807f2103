# coolbeam-frontend

## 1 Design

coolbeam-frontend is a photodiode receiver for a microcontroller. It converts the current of an on-chip 650 nm photodiode into a voltage for the on-chip ADC, whose 1 pF input it drives directly. Two transimpedance ranges, 25 kOhm and 2.5 kOhm, are selected by a pin. The design is on IHP SG13G2 with sg13_lv devices, for 1.08 V to 1.32 V and -40 C to 85 C.

A PMOS-input cascoded common-source amplifier is closed by rppd feedback, and the ADC load sets its dominant pole. A shunt of rppd and MIM from OUT to VSS damps the loop. Above a few megahertz its resistor sets the conductance at OUT, so the damping follows the ratio of two rppd resistors and stays near 60 deg of phase margin at every corner. Each range has its own cap_cmim peaking capacitor across its resistor. Across the 25 kOhm it is the kit's smallest MIM (Cf_h, about 2.2 fF), because Rf Cf_h rises by about 20% at the slow corners, where every added femtofarad overdamps the loop and costs bandwidth. The photodiode cathode is the amplifier input. An NMOS source follower drives the anode with a copy of the input signal, taken through a MIM coupling capacitor, so the junction capacitance sees little AC voltage and is largely removed from the input node. With BOOT_DIS at 1 a transmission gate ties the follower gate to its DC level VGB. Its PMOS sits in an n-well of its own at VGB, so it has no body effect at the 0.43 V to 0.59 V that it passes. This bootstrap is what lets a single gain stage reach the bandwidth. REF, the dark level of OUT and the ADC reference, comes from a replica of the whole input loop: a second instance of the amplifier and of the feedback network, closed through a replica photodiode of 3.1 kOhm rppd and 0.2 pF MIM in the bias block and switched with RANGE. A ripple on VDD moves OUT through the photodiode capacitance and the loop's response, and REF follows it the same way, so the ripple cancels in OUT - REF, the difference that the ADC converts. A bias block takes a 10 uA bench current, filters the load bias of each amplifier on its own, and holds a replica of the input stage that sets the cascode bias VBC and, through a divider, the anode level. A small NMOS clamp holds IN from below during an overload, against a replica level 0.1 V under the dark input, and carries only a leakage of nanoamperes in normal operation. The low-range branch is switched in by a transmission gate at the output end of its resistor. In the high range the open gate's coupling from the branch node to OUT, in series with Cf_l, also stands across the 25 kOhm beside Cf_h.

```
                 VDD
                  |
        +---------+----------------------------------+
        |  amplifier  M1 (PMOS in), M2 (cascode),    |
 IN o---+--> gate     M3 (NMOS load), MCL (clamp),   +---o OUT --> ADC (1 pF)
 (PD_K) |             RX + CX (output shunt)         |
        |   feedback: 25k || Cf_h -------------------+
        |             Rl  || Cf_l --[T-gate, RANGE]--+
        |
        +--||-- G --+ follower M4 (NMOS SF), M5 (sink, filtered bias)
          Cc    |   |            |
             rhigh  +--[hold, BOOT_DIS]
                |                |
               VGB            ANODE o (PD_A)
        bias: IBIAS -> VBN, VBNR, VBNF; cascode replica -> VBC -> divider
              -> replica follower -> VGB; clamp replica -> VCL
        replica loop: amplifier + feedback, input on RS + CR (bias) -> REF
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

The range-control logic, range_ctrl in rtl/range_ctrl.sv, synchronises the range and bootstrap requests to the 100 MHz ADC clock, drives RANGE and BOOT_DIS, and withholds ready for 32 clock periods after each change. The count is sized from a change with 4 uA of light. A change to the low range made with 29 uA of light fails: ready rises before OUT and OUT - REF have settled within 0.2 mV at tt, ss_cold and ss_hot. A Verilog-A model, model/coolbeam_frontend.va, takes its parameters from transistor block benches and runs the long THD and dynamic-range sweeps.

## 2 Results

The datasheet, doc/datasheet.rst, tabulates every row of signoff/coolbeam.toml at its worst corner with its margin, together with range switching, output levels, the bootstrap-off figures, distortion and dynamic range. Its tables are generated from the whole sign-off run named at their head (make datasheet). All four blocks (amplifier, follower, feedback network and bias) are drawn in Magic (layout/) and simulated as extracted netlists in every transistor run, the 30-sample mismatch run of the offset rows included. signoff still labels the figures of signoff/coolbeam.toml "met on the schematic", because the testbed drives RANGE and BOOT_DIS through the kit's sg13g2_inv_1, which it simulates from its SPICE netlist. The inverter is a pin driver of the testbench, not part of the IP.

The signoff run of signoff/coolbeam.toml at commit 3b135af on 2026-12-23 ended in SIGNOFF PASS, with all 44 items of its spec check met at the six corners. The main figures of that run, each at its worst corner, are given in the following table. The datasheet's tables, prose and curves were written from the same commit.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| High-range bandwidth (bw_high, bw_high_stretch) | at least 60 MHz, stretch 90 MHz | 91.0 MHz | ss_hot |
| Low-range bandwidth (bw_low) | at least 150 MHz | 187.6 MHz | ss_hot |
| THD, 4 MHz, 6 uA peak-to-peak (thd_high) | at most -40 dBc | -64.1 dBc | ss_hot |
| Input noise, 1 kHz to 60 MHz (noise_high) | at most 20 nA | 10.1 nA | ff_hot |
| Phase margin, high and low range | at least 55 deg | 57.8 deg, 69.7 deg | ff_hot |
| High-range peaking (project's own) | at most 1 dB | 0.67 dB | ff_hot |
| Follower gate over IN with BOOT_DIS at 1, at 10 MHz and 60 MHz (project's own) | at most 0.2 | 0.106, 0.154 | ss_cold |
| Dark offset, 30 samples, blocks extracted (the run of the schematic is not reported) | within 15 mV | 4.94 mV | tt |
| Power (and the project's budget) | at most 4 mW (2.5 mW) | 2.26 mW | tt |
| Reverse bias in the dark, at 6 uA and at 30 uA | at least 0.25 V | 0.280 V, 0.267 V, 0.251 V | ss_cold |
| Replica loop phase margin, high and low range | at least 55 deg | 63.9 deg, 85.5 deg | ff_hot |
| Supply rejection into OUT - REF to 1 MHz and to 1 GHz, high range (project's own) | at least 20 dB and 0 dB | 25.2 dB, 2.60 dB | ff_hot_low |
| Supply rejection into OUT - REF to 1 MHz and to 1 GHz, low range (project's own) | at least 20 dB and 0 dB | 42.1 dB, 9.16 dB | ss_hot, ss_cold |
| Model bandwidth error, high and low range | within 10 % | +1.33 %, +2.27 % | tt |
| range_ctrl bench failures and reset unknowns | 0 | 0, 0 | RTL |
| range_ctrl slack at slow and fast corners, 5 % derate | at least 0 ns | 0.617 ns, 0.229 ns | routed |
| Detailed-route violations | 0 | 0 | routed |
| ready after OUT settles, range change with 4 uA (project's own) | at least 0 ns | 163 ns | ss_hot |

The high-range phase margin runs from 57.8 deg (ff_hot) to 66.4 deg (ss_cold), and the anode follows the cathode at 0.42 to 0.47 at 10 MHz. A 5 mV supply ripple at 100 MHz, sampled at a fixed phase, leaves at most 3.17 mV of error in OUT - REF. A PRBS7 photocurrent of 0.5 uA to 5.5 uA opens the eye to 0.964 of its swing at 100 Mb/s at tt with the drift path alone, and to 0.791 with a diffusion share of 0.3 (datasheet, section 10, for every corner). The analog configurations amplifier, follower, feedback and bias each hold one row on the whole drawn core, with every block extracted. signoff/pending lists every open item with its figure and reason, and CI prints it. It holds one item. After BOOT_DIS returns to 0, ready rises before OUT has settled within 0.2 mV.

## 3 Use

The project needs ngspice 45 with the IHP OSDI models and XSPICE d_cosim, xschem, Magic, Icarus Verilog, OpenVAF, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), GNU make, Python 3 with pip, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and the sign-off command `signoff`. signoff judges every row against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, the main job runs every bench at typical and prints its figures and rows:

    make results

The tests, as CI runs them, install the Python packages, build the netlists, layouts, the d_cosim view of range_ctrl and the model, run the pytest tests and `signoff run` on every configuration in signoff/, and print the open items:

    make check

`.ci/run` calls `make check` after installing make where it is missing. A clean-clone CI run of commit 35b5098 on 8 cores with an empty HOME ended in SIGNOFF PASS on every configuration and took 2569 s of wall time on 2026-12-23, over the target of 30 minutes. In that run the headroom, offset, chain and startup benches took 16, 14, 12 and 11 minutes from their first deck to their last record, and the link benches at tt about 9 minutes for 50 Mb/s. The every-corner link runs are the make link target.

The other targets are given in the following table. None of them runs in CI.

| Target | Does |
|---|---|
| make model-sweeps | THD and dynamic-range sweeps on the model at tt, written to doc/model_runs.rst and doc/model_thd.png |
| make logic | range_ctrl bench and reset test in Icarus |
| make flow | range_ctrl through the stock OpenROAD flow, timed at both corners (doc/flow.rst) |
| make crossings | the crossings of the operating ranges (doc/corners.rst) |
| make pictures | layout pictures and the transimpedance plot at tt, ss_hot and ff_hot in doc/ |
| make datasheet | the datasheet's tables from the last `signoff run signoff/coolbeam.toml` |
| make curves | the datasheet's curves: supply transfer, bandwidth against photodiode capacitance, noise density and the 100 Mb/s eye |
| make link | the optical-link benches at every corner, with the openings written to doc/link_runs.txt |
| make schematic-pictures | pictures of the four leaf schematics in doc/ |
| make patterns | the PRBS7 light patterns of the link benches (benches/link), from scripts/prbs.py |

## 4 Folders

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: amplifier, follower, feedback, bias |
| layout | Magic Tcl scripts of the four drawn blocks, their shared drawing primitives and the resistor marker script |
| spice | hand-written top level |
| rtl | range_ctrl and its d_cosim view |
| flow | OpenROAD configuration, constraints and the flow script of range_ctrl |
| model | Verilog-A model, its fit, the model bench and the long sweeps |
| benches | ngspice decks, the photodiode bench model and the shared testbed; benches/model holds the model's block benches, benches/logic the Icarus benches, benches/link the generated light patterns |
| scripts | Python measurements (bandwidth, THD, offset, eye opening), the pattern generator, the logic bench script and the pictures and datasheet tables |
| tests | pytest tests of the measurements and the fit, inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configurations, locked limits and the pending list |
| crossings | configuration of the crossing corners, run outside CI |
| doc | datasheet, model and flow notes, design review table, failure notes, corners and pictures |
