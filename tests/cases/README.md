# Test inputs

These files are written for nesa's unit tests. None of them is a measurement.

| file | what it holds |
|---|---|
| meas/tt/oai21_a.json | hand-written measurement of oai21_a at tt for `nesa lib` and the writer tests. Its tables are filled from simple formulas by oai21_a_meas.py, so every table corner differs and the B1 when classes cross. No simulation made it. |
| oai21_a_meas.py | writes meas/tt/oai21_a.json (`python3 tests/cases/oai21_a_meas.py` from the project folder) |
| meas_ragged/tt/oai21_a.json | hand-written measurement whose B1 cell_fall table has a short row, which must be refused |
| cells_no_area.toml | an own cell listed without its area, which `nesa lib` must refuse |
