# Working on Lovaq

## 1. Layout of the repository

The sources are arranged by kind, as listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | One hand-written SPICE subcircuit per analog block |
| rtl/ | Synthesisable SystemVerilog of the encoder |
| model/ | Real-number SystemVerilog model of the converter, with the RTL encoder behind it |
| benches/ | Plain ngspice decks, one per bench, and the Icarus testbenches of the model and the encoder |
| lovaq/ | Python measurement code: raw-file reader, post scripts, the model's runs and the command benches |
| flow/ | The encoder's ORFS design configuration, constraints and OpenSTA scripts for slack and power |
| layout/ | Slice layout script (klayout.db with the kit's PCells), the own LU.b and wide-metal spacing check, and the layout plot |
| tests/ | Unit tests (pytest), with inputs the project writes in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| doc/ | Datasheet, design review record and notes on design failures |

## 2. Everyday commands

`make test` installs the Python packages of requirements.txt (`make deps`, which leaves packages already present alone), builds the encoder for d_cosim and runs the unit tests, so it passes on a fresh machine with an empty HOME. `make ramp` runs the whole converter on a full-scale ramp at the typical corner. `make check` is what CI runs: it builds everything, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

`make gds` draws the comparator slice into build/gds/lovaq_comparator.gds, `make rules` runs the project's own LU.b and wide-metal spacing check on it, and `make plot` renews doc/lovaq_comparator_layout.png. The scripts run under $PYTHON_EXE when it is set, since that interpreter carries the klayout module.

signoff/slice.toml holds the drawn slice to DRC, LVS, extraction and the decision-time row (`signoff run signoff/slice.toml`, under a minute). Its LVS compares the layout with spice/lovaq_comparator.spice. signoff/lovaq.toml gives the comparator cell the same layout, so that every comparator bench and the ramp simulate the extracted slice (`--schematic` simulates the netlist instead). `signoff extract signoff/slice.toml lovaq_comparator` writes the extracted netlist to build/extracted in seconds, and `signoff sim signoff/slice.toml decision --corner ss_cold --at vcm=0.6` simulates it. `python3 layout/lvs_netlist.py` runs the kit's own KLayout LVS and fails unless its log says that the netlists match.

`python3 -m lovaq.flow` runs the kit's stock OpenROAD flow (ORFS, from $FLOW_HOME) on the encoder in build/flow, or in the run folder under signoff (`signoff sim signoff/lovaq.toml flow --corner tt`), and prints the routing violations and the setup and hold slack at the slow and fast library corners. It takes about a minute on two cores.

The model's parameters are written by each bench that uses it, from its own block runs. `signoff sim signoff/lovaq.toml model --corner tt` bisects one row of slices with mismatch off and prints the model's worst DNL (one to two minutes). `signoff sim signoff/lovaq.toml yield --corner ss_cold --samples 2 -j 2` bisects 300 slices for each sample and draws 1000 model instances (four decks of five rows a sample, run side by side). lovaq/thresholds.py writes and reads both bisection decks and the converter's own bisection that adc_ramp runs beside the ramp.

`make plots RUN_NAME="CI run on commit abc1234, 2026-12-26"` renews the datasheet's plots in doc/ from the run folders in build/signoff/lovaq, naming that run on each plot. A run whose ramp carries no model lines stops it with an error, and `python3 doc/plots.py RUN --run-name NAME --without-model` then draws the transistor DNL and INL alone. `make overdrive` runs the decision bench at tt from 0.5 to 100 mV of differential input into build/signoff/overdrive, and `make plots` draws that sweep as well when OVERDRIVE_NAME names its run.

While a block is being designed, run one bench at one corner:

    signoff sim signoff/lovaq.toml decision --corner tt --at vcm=0.3375 -j 2

adc_ramp simulates the ramp in four segments, each a whole converter from its own power-up and encoder reset, which overlap by three conversions. Each segment discards the conversions of its overlap, and the codes, tap errors and supply energy of the kept conversions are joined in order (lovaq/segments.py), so every figure keeps its meaning over the whole ramp. The overlap's codes are compared with those of the segment before and their differences printed as overlap_code_differences. The 15 thresholds of the model are bisected in three decks of five. The seven runs share four ngspice processes, and the yield bench runs its four decks at once. Every command deck uses KLU. Set LOVAQ_NGSPICE_RUNS to lower a command's number of ngspice processes on a machine shared with other work. The encoder's flow runs in adc_ramp at tt alone, where power_mw is judged, so at another corner adc_ramp prints power_analog_mw and no power_mw, and `signoff sim signoff/lovaq.toml adc_ramp --corner ss_cold` reports the power row as not measured. The ramp bench prints the same figures there and judges none.

A whole `signoff run` takes tens of minutes, so start it in the background. Give each parallel run its own output folder (`--out build/signoff/NAME`), one ngspice thread a run and fixed seeds.

## 3. Rules of the house

- One block per file, with the reason for each size in a short comment beside the device.
- No m= on the project's own subcircuits, because ngspice can drop it silently. Repeat the instance instead.
- signoff/lovaq.limits.toml is a locked copy and is never edited. A row that is not met stays in signoff/pending with its figure and reason.
- A planted fault is a patch under tests/faults/ whose first lines say that it is a deliberate test bug.
- Each design failure gets a short note under doc/notes/ with its cause and fix.
- Commit sources, the datasheet and small PNG plots, never GDS, waveforms or extraction output.
