# aucgmc

A library of SKY130 analog layout primitives, drawn for the g5v0d10v5 thick-oxide devices, and the
ping-pong auto-zeroed Gm-C current-sense filter of a Li-ion buck that is built from them. Each
primitive takes one set of parameters and gives two views that are made apart from each other: a
SPICE subcircuit rendered from a Jinja2 template, and a Magic Tcl script that paints the layout.
Magic runs in batch to write .mag and GDS under build/, and the benches are plain ngspice decks.

The filter's INP and INN take the buck's sense voltage, across a sense resistor or across the
inductor's DCR through its RC network, with INN from 0.8 V to VDD - 1.6 V. Its offset figures are
read with a DC input. INP is not to be driven from the switch node: a 0 to VDD square wave on INP at
100 kHz to 1 MHz was seen failing the 1 mV offset limit on the output's average (doc/filter.md).

## Use

On a fresh machine, from the clone:

    make          # builds every view under build/, runs sign-off on every configuration and the scaled run
    make test     # unit tests
    make check-rings  # KLayout guard-ring check on every GDS under build/gds
    make filter       # the filter's netlist and bench decks alone, as a fault of the filter remakes them
    make scaled       # the step and supply benches at ss_cold and ff_hot with temperature-scaled segments

Each of them makes a virtual environment in .venv on first use (Python 3.11, jinja2, numpy and pytest).
`make PYTHON=...` takes another interpreter. CI runs `.ci/run`, which installs what is missing,
builds the views, then runs `make test` and `make` side by side (`make -k -j 4 test all`) on the
cores that it may use, and prints signoff/pending. Every row of the filter runs in CI.

## Sign-off

Sign-off is the command `signoff`, installed on the machine, which the project needs and does not
contain. It reads signoff/gmc_lpf.toml (the filter, whose limits are the locked specification in
signoff/gmc_lpf.limits.toml) and signoff/prims.toml (one test cell per primitive, with our own
rows). It runs the kit's DRC and LVS, extracts the layouts and simulates our benches on the
extracted netlists at tt, ss_cold and ff_hot, with a 30-sample Monte Carlo where a row asks for it.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on signoff/pending, which lists every figure not met yet and every row, cell and fault not
built yet, each with its reason.

## Tools on this machine

| Tool | Where it comes from | Version |
|---|---|---|
| Magic | preinstalled in /usr/local/bin | 8.3.629 |
| Netgen | preinstalled in /usr/local/bin | 1.5.321 |
| ngspice | preinstalled in /usr/local/bin | 45 |
| KLayout | preinstalled in /usr/local/bin | 0.30.8 |
| SKY130 PDK | $PDK_ROOT (/opt/pdk), $PDK = sky130A | |

Debian 13 serves no Magic package, so `.ci/run` stops with a message when Magic is missing. Its
nearest packages for the others are older (netgen-lvs 1.5.133, ngspice 44.2, klayout 0.30.8), and
`.ci/run` installs them only where the machine has none.

## Layout

| Folder | Holds |
|---|---|
| aucgmc/ | rules, geometry, Magic writer and runner, SPICE renderer, ngspice runner, primitives |
| aucgmc/params/ | the parameters of each test cell |
| aucgmc/templates/ | Jinja2 templates of cells and benches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| views/ | netlists rendered from the templates, held equal to the build |
| tests/ | pytest, with cases/ for inputs we write and fixtures/ for files from elsewhere |
| studies/ | sizing and characterisation runs outside CI, such as studies/unit_characterisation.py |
| doc/ | design notes, the unit characterisation and the review table |
