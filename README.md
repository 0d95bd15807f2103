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

## 2 Results

The amplifier, the follower and the feedback network are drawn in Magic (layout/) and simulated as extracted netlists with their wiring capacitance. The bias block stays a schematic with junction areas and estimated wire loads. Every figure below comes from `signoff run signoff/coolbeam.toml` on 2026-12-22 and is the worst over the corners that its row names, with the corner where it was found. The corners are the five of the specification and ff_hot_low of the project's own (doc/corners.rst). signoff labels these figures "met on the schematic" because the bias block has no layout, but the three drawn blocks were extracted in every run. The offset rows are the largest of the 30-sample fixed-seed mismatch run at tt.

| Row | Bench | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|---|
| High-range bandwidth | ac_high | at least 60 MHz | 75.6 MHz | ss_hot | extracted | met |
| Low-range bandwidth | ac_low | at least 150 MHz | 199.2 MHz | ss_hot | extracted | met |
| THD, 4 MHz, 6 uA peak-to-peak | thd_high | at most -40 dBc | -63.3 dBc | ss_hot | extracted | met |
| Input noise, 1 kHz to 60 MHz | noise_high | at most 20 nA | 10.3 nA | ff_hot_low | extracted | met |
| Phase margin, high range | loop_high | at least 55 deg | 61.5 deg | ff_hot | extracted | met |
| Phase margin, low range | loop_low | at least 55 deg | 65.0 deg | ff_hot | extracted | met |
| Dark OUT - REF, high range | offset | within 15 mV | 5.09 mV | tt, 30 samples | extracted | met |
| Dark OUT - REF, low range | offset | within 15 mV | 5.52 mV | tt, 30 samples | extracted | met |
| Supply power | power | at most 4 mW | 1.63 mW | tt | extracted | met |
| Reverse bias IN - ANODE | headroom | at least 0.25 V | 0.262 V | ss_cold | extracted | met |
| Sink margin | headroom | at least 0 mV | 23.7 mV | ss_cold | extracted | met |
| Cascode margin | headroom | at least 0 mV | 14.4 mV | ff_hot | extracted | met |
| High-range transimpedance, tt | chain | 23.75 kOhm to 26.25 kOhm | 25.10 kOhm | tt | extracted | met |
| Low-range transimpedance, tt | chain | 2.375 kOhm to 2.625 kOhm | 2.521 kOhm | tt | extracted | met |
| High-range transimpedance | chain | 21.25 kOhm to 28.75 kOhm | 22.55 kOhm to 27.65 kOhm | ff_cold, ss_hot | extracted | met |
| Low-range transimpedance | chain | 2.125 kOhm to 2.875 kOhm | 2.258 kOhm to 2.787 kOhm | ff_cold, ss_hot | extracted | met |
| Replica phase margin | loop_ref | at least 55 deg | 88.6 deg | ff_hot | extracted | met |
| Start-up | startup | at most 20 us | 1.15 us | ff_cold | extracted | met |
| High-range bandwidth, stretch | ac_high | at least 90 MHz | 75.6 MHz | ss_hot | extracted | missed (stretch) |
| THD, stretch | thd_high | at most -50 dBc | -63.3 dBc | ss_hot | extracted | met (stretch) |
| Bandwidth with the bootstrap held | ac_high_noboot | reported | 45.6 MHz | ss_cold | extracted | reported |
| Diffusion tail 1 us after a step | step_tail | reported | 0.022 % | ss_cold | extracted | reported |

The rows of the project's own configuration are given in the following table, from the same run.

| Row | Bench | Limit | Worst | Corner |
|---|---|---|---|---|
| High-range linearity spread, 0.2 uA to 5.8 uA | linearity | at most 5 % | 0.37 % | ss_hot |
| Low-range linearity spread, 1 uA to 29 uA | linearity | at most 5 % | 2.69 % | ss_hot |
| Low-range switch share at 29 uA | linearity | at most 3.33 % | 3.13 % | ss_hot |
| Lowest IN during a ten-times overload | chain | at least -0.3 V | 0.119 V | ss_cold |
| Highest follower gate over VDD | chain | at most 0.1 V | -0.27 V | ss_cold |

The loop benches also print the margins with the bootstrap held (pm_noboot_deg): at least 74.5 deg in the high range (ff_hot) and 78.5 deg in the low range (ff_hot_low). After the ten-times overload OUT is back within 5 mV of dark within 0.37 us (ss_hot). The headroom bench prints the margins of M1 and M2 above their 2% knees at every corner. M1 sits 81 mV to 102 mV inside its knee and M2 keeps 245 mV to 477 mV, as recorded in doc/failures.rst.

The analog configurations amplifier, follower and feedback each simulate one drawn block with the others as schematics. Their rows are met by the figures but stay open in signoff/pending, because signoff holds them open while the other cells have no layout. The model, the range-control logic and its flow are not built yet, so their rows are not measured. Every open row stands in signoff/pending with its figure and reason, and CI prints that list.

## 3 Use

The project needs ngspice 45 with the IHP OSDI models, xschem, Magic, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), GNU make, Python 3 with pip, a Python with the klayout module in $PYTHON_EXE (default /opt/eda/bin/python3), and the sign-off command `signoff`. signoff judges every row against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, the main job runs every bench at typical and prints its figures and rows:

    make results

The tests, as CI runs them, install the Python packages, build the netlists, run the measurement tests and `signoff run` on every configuration in signoff/, and print the open items:

    make check

`.ci/run` calls `make check` after installing make where it is missing. A clean-clone CI run on 8 cores with an empty HOME took 306 s of wall time on 2026-12-22 (the target is 30 minutes).

The crossings of the operating ranges are run once, outside CI, with `make crossings` (doc/corners.rst). The layout pictures in doc/ are made by `make pictures`.

## 4 Folders

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: amplifier, follower, feedback, bias |
| layout | Magic Tcl scripts of the drawn blocks and the resistor marker script |
| spice | hand-written top level |
| benches | ngspice decks, the photodiode bench model and the shared testbed |
| scripts | Python measurements (bandwidth, THD, offset) and the layout pictures |
| tests | pytest tests of the measurements, inputs in tests/cases, planted faults in tests/faults |
| signoff | sign-off configurations, locked limits and the pending list |
| crossings | configuration of the crossing corners, run outside CI |
| doc | design review table, failure notes, corners and layout pictures |
