# Sutau

Sutau characterises standard cells of the SkyWater sky130 kits `sky130_fd_sc_hd` and `sky130_fd_sc_hdll` in ngspice and writes Liberty that OpenSTA and Yosys read. Every table comes from our own ngspice runs; from the kits we take netlists, LEF areas and the Liberty header's units, thresholds and slew derate.

The first release characterises inv_1, nand2_1 and a21oi_1 in both kits, on the kits' plain netlists at tt, 1.80 V and 25 C. `signoff/pending` lists everything that is not built yet.

## Set-up

The flow needs `tclsh` 8.6, GNU make, ngspice, `gzip`, `sha256sum`, the kits under `$PDK_ROOT` (default `/opt/pdk`) and the sign-off command `signoff`, which judges the libraries. Two commands run everything:

```
make          # characterise and write the merged libraries under build/lib/
make check    # the flow, the tests and every sign-off run, then the pending list
```

`make check` is what `.ci/run` calls. A library is signed off only when the last line of its `signoff run` is `SIGNOFF PASS`. SIGNOFF OPEN means that what failed stands on `signoff/pending`, and it is not a sign-off.

## Outputs

| file | contents |
|---|---|
| `build/lib/plain/KIT/sutau_plain_sky130_fd_sc_KIT__tt_025C_1v80.lib` | merged library of one kit, corner and flavour |
| `build/lib/plain/KIT/CORNER/CELL.lib` | one cell's library, as characterised |
| `build/lib/plain/KIT/CORNER/CELL.capacitance.csv` | each pin's delay-equivalent and full-swing capacitance |
| `build/decks/FLAVOUR/KIT/CORNER/CELL.sp`, `CELL.capacitance.sp` | the ngspice decks of one cell |
| `build/twins.txt` | which views of every planned cell each kit has |
| `build/signoff/NAME/report.json` | the verdict of each sign-off configuration |

## Method

We run one deck per cell, kit, corner and flavour. Each input has its own source, and the deck's `.control` section sets levels, ramp and load with `alterparam` and `reset`, so the models are read once. Every output edge gets a transient of its own that starts from the DC state before the edge. Inner nodes then hold the charge of a long stay in that state, which is the slowest way there (hdll a21oi_1 A1 rise at 282 ps and 1.09 fF read 3.6% fast when the edge followed another in the same transient). Input ramps run from rail to rail in the table slew times the derate over the slew threshold span (hd: s/0.6, hdll: 1.25 s), and measured 20-80% output times are written divided by the derate. The internal step is capped at one fortieth of the faster of the input ramp and the expected output edge.

Each pin is run in every side state under which the output follows it, and the written arc holds the slowest state at every grid point. A measurement that fails stops its deck, and that cell gets no Liberty.

Pin capacitance has a deck of its own, at the grid's middle slew and load, in every side state. An inv_1 of the same kit drives the pin through a 0 V source, and `rise_capacitance` and `fall_capacitance` are the delay-equivalent values: the capacitors that give that inv_1 the same 50% delay as the pin, interpolated from two capacitor runs and then run once more, which must reproduce the delay within 1%. The full-swing charge over the supply is measured too, once from an ideal ramp and once through the 0 V source, and the two must agree within 3%. It is written to `build/lib/FLAVOUR/KIT/CORNER/CELL.capacitance.csv` but not to Liberty, because the Miller charge that follows the 50% point does not move a driver's delay. A nand2_1 driving four hd inv_1 is 13% slow on its fall with the full-swing value and within 0.6% with the written one (`tests/capacitance.test`).

Grids have seven input slews from 10 ps to 1.5 ns and seven loads from 0.5 fF to the cell's largest load, where its slowest output transition reaches 1.5 ns with a 10 ps input. `make grids` finds those loads in ngspice and writes `templates/grids.tcl` and `reports/grids.md`, which are committed. CI does not run it.

Decks are cached under `build/cache` by the SHA-256 of their text with every included file in place and the ngspice version, so a second `make` with nothing changed runs no simulation. `SIM_PREFIX` goes in front of every ngspice command, for a scheduler such as `srun -n1`.

## Tests

`tclsh tests/all.tcl` runs the tcltest suites under `tests/`, prints `N passed, N failed` last and exits with 1 on any failure. Inputs we wrote are in `tests/cases/`. The planted faults under `tests/faults/` are patches that `signoff run` applies to a copy of the project; each says in its first lines that it is a deliberate test bug.
