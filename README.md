# karsum

karsum sizes capacitive-input summing amplifiers by equation and proves each sizing on a block that is drawn, extracted and signed off on SKY130 at 1.8 V, and at 1.71 V at the corners of low supply. The first block is one digit of a radix-4 signed-digit full adder, built on a floating-gate summing op-amp with clocked offset cancellation ("Multiple-Input Neuron MOS Operational Amplifier for Voltage-Mode Multivalued Full Adders", sections II and III).

You describe a digit in YAML (designs/sd4_digit.yaml). karsum checks the description, sizes each cell, and writes an xschem schematic and symbol, a sizing report that gives every size with the rule behind it, and a sized circuit description. xschem writes the netlist, and the layout generator draws the same circuit with the kit's device generators and KLayout. The carry detector and the summing amplifier go the whole way, each drawn, extracted and held to its rows at nine corners (the specification's five and the four crossings of its ranges) and over mismatch. The summing amplifier is sized by gm/ID from the project's own device tables. The summing capacitor array is drawn in a common-centroid grid and signed off alone. The digit places the three cells and wires them in its own top cell. The sizing reads the floating gates' wiring back from the digit's extraction through a committed annotation, and the summing stage's gain is recomputed from the same extraction. Every binding row of the specification holds on the extracted digit at the nine corners and over mismatch (`signoff run signoff/sd4_digit.toml` at commit 46c20f7).

## Set-up

On a fresh machine of this kind, two commands do everything:

    make          # sizing, schematics, netlists, layouts and the digit's LEF, into build/
    make test     # pytest, the layout checks, then signoff run signoff/sd4_digit.toml, then the open items

`make test` builds first, so it also works alone. CI calls it from .ci/run, which installs the Python packages and any missing Debian package and stops with a message if a tool below is missing.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the benches over corners and mismatch. Only a last line of `SIGNOFF PASS` is signed off. |
| ngspice | the benches and the device tables |
| xschem | netlists from the generated schematics |
| Magic | the kit's device generators, the digit's LEF, and extraction inside signoff |
| netgen | LVS inside signoff |
| KLayout | placement and wiring (klayout.db), the project's layout checks (LayoutToNetlist), the digit's floorplan image, and the kit's DRC deck inside signoff |
| tcllib | the JSON reader of the Magic layout script (Debian package tcllib) |

The sky130A kit is read from `$PDK_ROOT`. Nothing of the kit is copied into the repository.

Python packages: PyYAML, numpy and klayout, with pytest for the tests. All of them are served from PyPI, so no package named in the specification needs a stand-in. The gm/ID lookup (karsum/gmid.py) interpolates the committed tables with its own numpy code, so no gm/ID package such as pygmid is used.

## Commands

| Command | Result |
|---|---|
| `python3 -m karsum size designs/sd4_digit.yaml --out build` | sized description, schematic, symbol and sizing report |
| `make build/gds/sd4_digit.gds` | the digit's layout, placed from the three cells' layouts and wired, and its floorplan report |
| `make build/lef/sd4_digit.lef` | the digit's abstract, written by Magic (layout/lef.tcl) |
| `make build/extracted/sd4_digit.spice` | the digit's extraction, by `signoff extract signoff/sd4_digit.toml sd4_digit` |
| `make annotation` | extracts the digit and writes the floating gates' wiring to designs/sd4_digit.annotation.yaml, which the sizing reads. Run it after any change to the digit's layout, then `make views`, and commit both |
| `python3 -m karsum annotate --check designs/sd4_digit.annotation.yaml build/extracted/sd4_digit.spice` | compares a fresh annotation with the committed one, within one grid step of the trim |
| `make views` | copies the symbols, the sizing and floorplan reports and the digit's LEF to the committed copies that signoff compares with fresh ones |
| `make doc/images/sd4_digit_floorplan.png` | the floorplan image of the digit's guide (layout/floorplan_image.py), which `make` never rewrites |
| `make data` | renews the device tables in data/ from ngspice runs on the kit's models: the detector's inverter and switch table, the gm/ID tables of nfet_01v8 and pfet_01v8, and the reset switches' table |
| `signoff sim signoff/sd4_digit.toml cd_trip --schematic --corner ss_cold` | the trip bench on the schematic while designing |
| `signoff sim signoff/sd4_digit.toml sa_step --schematic --corner tt` | a summing amplifier bench on its schematic |
| `signoff sim signoff/sd4_digit.toml codes --schematic --corner tt --samples 0` | the digit's codes bench: level error, settling and supply current over all 147 codes |
| `python3 benches/sd4_digit_codes_table.py` | renews the codes table and the codes bench's sources from karsum's equations |
| `make checks` | the project's layout checks (karsum/layout_check.py): the guard ring of the summing amplifier, the shield on all three cells and on the digit, and the common centroid and dummies of the summing array's and the carry detector's arrays |
| `python3 -m karsum.layout_gain build/extracted/sd4_digit.spice` | the summing stage's gain ratio and gamma and the count of its capacitor units from the extracted digit, against the sizing |
| `signoff run signoff/sd4_digit.toml -D summing_amp_layout="" --out build/signoff_schematic` | the summing amplifier's rows on its schematic instead of its extraction |
| `signoff sim signoff/skewed.toml sa_open_loop --corner sf_27c_1v80,fs_27c_1v80,sf_m40c_1v80_low,fs_125c_1v71_high` | the open-loop gain at skewed transistor corners outside the specification's range, a study that no row judges |

A description with a missing key, a wrong type or an unphysical value stops karsum with an error that names the key and the reason, and nothing is written.

## Documents

doc/sd4_digit.rst is the digit's user guide, with its ports, timing, layout, annotation, benches, figures and budget. doc/carry_detector.rst, doc/summing_amp.rst and doc/summing_array.rst are the user guides of the three cells, with their ports, sizing, layout and sign-off figures. doc/design_review.rst holds the review findings of the plan and what covers each.

## Open items

signoff/pending lists every row, cell, view and fault that is not built or not met yet, with its reason. `make test` prints it after the sign-off run.
