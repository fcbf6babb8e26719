# hitmr

hitmr is a library of radiation-tolerant standard cells for the IHP SG13G2 process, together with the Python program that generates it. The cells guard control logic against single-event effects by triple modular redundancy and by Schmitt-trigger filtering. Every cell is double height (7.56 um, two of the kit's 3.78 um rows), uses sg13_lv devices at 1.2 V and is placed beside sg13g2_stdcell cells. The program places the devices of both halves and gives every net its tracks with OR-Tools CP-SAT, routes Metal1 and Metal2 with z3 and draws the layout with KLayout's Python module. At present the library contains hitmr_stbuf_1, the Schmitt-filtered buffer, the majority voters hitmr_maj3_1 and hitmr_nmaj3_1, and the TMR D flip-flop hitmr_tmrdfpq_1, whose three copies sit at least 2.0 um apart. The block in flow/block places and routes the first three. hitmr_tmrdfpq_1 has its layout, LEF, schematic and Verilog model, but no Liberty yet, so the block does not use it. The cells, the template and the views are described in doc/index.rst.

## Use

| command | effect |
| --- | --- |
| `make` | creates the Python environment in .venv if it is missing and builds the library into build/ (layout, LEF, SPICE, extraction, Liberty at both corners and Verilog of every built cell) and prints each cell beside its nearest kit cell |
| `make check` | creates the Python environment if it is missing, builds the library, runs the unit tests, places and routes the block, draws the generator's test circuits through `signoff run signoff/cases.toml --only drc,lvs`, runs `signoff run signoff/hitmr.toml` and prints the time of each stage |

The sizing loop is not built yet, so `make` uses the committed sizes.

## Sign-off

`make views` copies the views that `make library` writes into build/ to lef/, lib/, spice/ and verilog/, where they are committed. signoff's rebuilt check compares the two.

The library is judged by the machine's `signoff` command (/usr/local/bin/signoff), which must be on PATH. Its configuration is signoff/hitmr.toml, which includes the locked specification signoff/hitmr.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and the library is not signed off then. `make check` fails when `signoff` fails. signoff/cases.toml, which includes the same specification, runs only drc and lvs on the generator's test circuits that `make cases` draws into build/cases. It judges the generator, and the library is signed off by signoff/hitmr.toml alone.

## Tools

| tool | use | source |
| --- | --- | --- |
| signoff | DRC with the kit's KLayout deck, LVS with Magic and Netgen, extraction, abutment, LEF and model checks | the machine |
| KLayout Python module (klayout.db) | drawing the layout | PyPI |
| OR-Tools CP-SAT | device placement and track assignment | PyPI |
| z3 | Metal1 and Metal2 routing | PyPI |
| ngspice | characterisation, benches and studies | the machine |

The kit is read from $PDK_ROOT/ihp-sg13g2. The Python packages are pinned in pyproject.toml and installed by `make`. CI runs .ci/run, which installs the Debian packages that these commands use, removes any Python environment, runs `make check` (which creates it as on a fresh clone) and prints signoff/pending.
