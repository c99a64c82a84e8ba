# orvts

orvts asks whether the NLDM delay and slew tables of a standard cell at a supply, temperature and process corner that was never characterised can be predicted from a few device parameters, and measures every prediction against direct characterisation at the same condition. It covers the sky130 1.8 V devices and six sky130_fd_sc_hd cells (a21oi_1, mux2i_2, fa_1, xnor2_1, nor3_4 and clkinv_8) over tt, ss and ff, 1.62, 1.80 and 1.95 V, and -40, 27 and 125 C. Every number it writes comes from its own ngspice runs. The shipped Liberty of the kit is read for its header, index grids and pin functions only.

This release extracts the parameters of the five 1.8 V device flavours (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt) over the whole grid of corners, supplies and temperatures, and characterises clkinv_8 and a21oi_1 directly at the three CI conditions tt_1v80_27c, ss_1v62_125c and ff_1v95_n40c, with one Liberty file per condition. What is not built yet is listed in `signoff/pending`.

## Setting up and running

On a fresh Debian 13 machine with the chip tools and `$PDK_ROOT`, each of these commands installs the packages, builds and then does its work.

| command | what it does |
|---|---|
| `bash scripts/study.sh` | runs the study on its default configuration, `config/ci.toml` |
| `bash scripts/test.sh` | runs the unit and deck tests that `.ci/run` calls |

`build/main/orvts run CONFIG -j N` extracts the device parameters and characterises the cells, `orvts devices CONFIG` extracts the device parameters alone, `orvts refine CONFIG` refines and freezes each timing group's index at the anchor, and `orvts kit CONFIG` reports the flavours, geometries and timing groups that the readers find. Results go to the configuration's `output` folder: `liberty/direct/<condition>.lib` and `report.md` from the cells, and `devices.csv`, `playback.csv` and `devices.md` from the devices. The committed reports of a CI run are in `reports/`, with `reports/README.md` naming the run of each.

## Sign-off

orvts needs the `signoff` command of the machine. `signoff run signoff/direct.toml` judges the direct libraries against fresh ngspice runs and the kit's own tables. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The reference manual is in `doc/`.
