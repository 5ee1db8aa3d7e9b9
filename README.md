# dacorner

dacorner re-characterises IHP SG13G2 standard cells with ngspice 45 at the
kit's corners and at PVT points that the kit does not ship. It writes NLDM
Liberty with one conditional timing group per side-input state, and every
number in it comes from the project's own ngspice runs of the kit's netlists.

## 1 Commands

The two commands below build and check the project.

| Command | What it does |
|---|---|
| `make lib` | installs the Python packages and writes every Liberty file under `lib/` |
| `make check` | installs the packages, runs the tests, rebuilds the CI sample into `build/lib/` and runs `signoff run signoff/dacorner.toml` whole |

`make check` fails when any of its steps fails. CI runs it through
`.ci/run`, which also prints `signoff/pending`.

The full build simulates each cell on the kit's grid with the points of
`cells/cells.toml` added. The CI sample is rebuilt on the grids of the
committed libraries.

Three more commands measure the method itself and print a short table.

| Command | What it prints |
|---|---|
| `python -m dacorner midpoints --corner CORNER --cell CELL` | each grid interval rated against 2 % or 1 ps by simulated midpoints |
| `python -m dacorner stepcheck --corner CORNER --cell CELL` | every mode at the four grid corners against a 0.1 ps fixed-step run, rated against 0.5 % or 0.2 ps |
| `python -m dacorner leakage --corner CORNER` | the input vector of each written cell whose leakage lies furthest from the kit's |

## 2 Tools

The project needs the following tools of the machine image. `make` stops
with a message naming any that is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off, configured in `signoff/dacorner.toml` |
| ngspice 45 | every simulation, with the kit's `.spiceinit` and `cornerMOSlv.lib` |
| OpenSTA (`sta`), Yosys | read the written Liberty inside `signoff` |
| Icarus Verilog | truth tables of the kit's Verilog models |
| OpenVAF | the fitted Verilog-A models of a later release |

Only the last line `SIGNOFF PASS` of `signoff run` means that the libraries
are signed off. `SIGNOFF OPEN` means that everything that failed stands on
the pending list `signoff/pending`, which names what is not built or not met
yet. No release is made while that list holds a row.

## 3 Layout

The stages of the flow are Python packages under `dacorner/`, following the
plan in the architecture document, section 1. Deck templates are in
`decks/`, the control inputs of each cell in `cells/cells.toml`, the written
libraries in `lib/`, short reports in `reports/` and the design review table
in `doc/design_review.rst`. Everything generated goes to `build/`.
