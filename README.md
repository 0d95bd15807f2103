# coolbeam-frontend

## 1 Design

coolbeam-frontend is a photodiode receiver for a microcontroller. It converts the current of an on-chip 650 nm photodiode into a voltage for the on-chip ADC, whose 1 pF input it drives directly. Two transimpedance ranges, 25 kOhm and 2.5 kOhm, are selected by a pin. The design is on IHP SG13G2 with sg13_lv devices, for 1.08 V to 1.32 V and -40 C to 85 C.

A PMOS-input cascoded common-source amplifier is closed by rppd feedback, and the ADC load sets its dominant pole. The photodiode cathode is the amplifier input. An NMOS source follower drives the anode with a copy of the input signal, taken through a MIM coupling capacitor, so the junction capacitance sees little AC voltage and is largely removed from the input node. This bootstrap is what lets a single gain stage reach the bandwidth. A bias block takes a 10 uA bench current and holds a half-scale replica of the amplifier in unity feedback, whose output REF is the dark level of OUT and the ADC reference.

```
                 VDD
                  |
        +---------+----------------------------------+
        |  amplifier  M1 (PMOS in), M2 (cascode),    |
 IN o---+--> gate     M3 (NMOS load)                 +---o OUT --> ADC (1 pF)
 (PD_K) |                                            |
        |   feedback: 25k || Cf_h  ------------------+
        |             Rl  || Cf_l --[switch, RANGE]--+
        |
        +--||-- G --+ follower M4 (NMOS SF), M5 (sink, filtered bias)
          Cc    |   |            |
             rhigh  +--[hold, BOOT_DIS]
                |                |
               VGB            ANODE o (PD_A)
        bias: IBIAS -> VBN, VBNF, VBC; replica amplifier -> REF;
              second replica output -> divider -> replica follower -> VGB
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

The circuit is a first cut on transistors. Every figure below is from the schematic with junction areas and estimated wire loads; no block is drawn yet, so no figure is from an extracted layout. Each figure is the worst over the corners that its row names, from `signoff run signoff/coolbeam.toml` on 2026-12-22 (the bench named in the second column, with the corner where the worst was found). The offset rows are the largest of the 30-sample fixed-seed mismatch run at tt.

| Row | Bench | Limit | Worst, schematic | Corner | Status |
|---|---|---|---|---|---|
| High-range bandwidth | ac_high | at least 60 MHz (extracted) | 60.8 MHz | ss_cold | met on the schematic only |
| Low-range bandwidth | ac_low | at least 150 MHz (extracted) | 141.2 MHz | ss_cold | missed |
| THD, 4 MHz, 6 uA peak-to-peak | thd_high | at most -40 dBc | -50.4 dBc | ff_hot | met |
| Input noise, 1 kHz to 60 MHz | noise_high | at most 20 nA | 11.0 nA | ff_hot | met on the schematic only |
| Phase margin, high range | loop_high | at least 55 deg | 60.6 deg | ff_hot | met on the schematic only |
| Phase margin, low range | loop_low | at least 55 deg | 68.5 deg | ff_hot | met on the schematic only |
| Dark OUT - REF, high range | offset | within 15 mV | 4.76 mV (sigma 2.09 mV) | tt, 30 samples | met |
| Dark OUT - REF, low range | offset | within 15 mV | 4.76 mV | tt, 30 samples | met |
| Supply power | power | at most 4 mW | 1.48 mW | tt | met |
| Reverse bias IN - ANODE | headroom | at least 0.25 V | 0.273 V | ss_cold | met |
| Sink margin | headroom | at least 0 mV | -64.8 mV | ss_cold | missed |
| Cascode margin | headroom | at least 0 mV | -78.7 mV | ff_hot | missed |
| High-range transimpedance, tt | chain | 23.75 kOhm to 26.25 kOhm | 24.59 kOhm | tt | met |
| Low-range transimpedance, tt | chain | 2.375 kOhm to 2.625 kOhm | 2.493 kOhm | tt | met |
| High-range transimpedance | chain | 21.25 kOhm to 28.75 kOhm | 21.93 kOhm to 27.19 kOhm | ff_cold, ss_hot | met |
| Low-range transimpedance | chain | 2.125 kOhm to 2.875 kOhm | 2.253 kOhm to 2.706 kOhm | ff_cold, ff_hot | met |
| Replica phase margin | loop_ref | at least 55 deg | 90.4 deg | ff_hot | met |
| Start-up | startup | at most 20 us | 1.07 us | ff_hot | met |
| High-range bandwidth, stretch | ac_high | at least 90 MHz | 60.8 MHz | ss_cold | missed (stretch) |
| THD, stretch | thd_high | at most -50 dBc | -50.4 dBc | ff_hot | met (stretch) |
| Bandwidth with the bootstrap held | ac_high_noboot | reported | 39.6 MHz | ss_cold | reported |
| Diffusion tail 1 us after a step | step_tail | reported | 0.034 % | ss_cold | reported |

The model, the range-control logic and its flow are not built yet, so their rows are not measured. Every open row stands in signoff/pending with its figure and reason, and CI prints that list.

The phase margins with the bootstrap held are printed by loop_high and loop_low as pm_noboot_deg: 59.6 deg and 71.0 deg at tt. The chain bench also prints the overload figures of the first circuit at tt: IN falls to -0.23 V, the follower gate reaches 1.47 V on recovery, and OUT is back within 5 mV of dark 0.61 us after the overload ends.

## 3 Use

The project needs ngspice 45 with the IHP OSDI models, xschem, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), GNU make, Python 3 with pip, and the sign-off command `signoff`. signoff judges every row against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

On a fresh machine, the main job runs every bench at typical and prints its figures and rows:

    make results

The tests, as CI runs them, install the Python packages, build the netlists, run the measurement tests and `signoff run` on every configuration in signoff/, and print the open items:

    make check

`.ci/run` calls `make check` after installing make where it is missing. CI runs on 8 cores took 47 s to 62 s of wall time over four clean-clone runs (the target is 30 minutes).

The linearity bench is run outside CI while designing, at one corner at a time:

    make netlists && signoff sim signoff/coolbeam.toml linearity --corner ss_cold

## 4 Folders

The repository is laid out as in the following table.

| Folder | Contents |
|---|---|
| cells | xschem leaf schematics: amplifier, follower, feedback, bias |
| spice | hand-written top level |
| benches | ngspice decks, the photodiode bench model and the shared testbed |
| scripts | Python measurements: bandwidth, THD, offset |
| tests | pytest tests of the measurements, with inputs in tests/cases |
| signoff | sign-off configurations, locked limits and the pending list |
| doc | design review table and failure notes |
