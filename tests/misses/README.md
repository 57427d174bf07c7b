# Listed misses of `make score`

A set that `make score` drew and that fails, kept open, stands here as its case file beside
this page, in the format of `tests/cases/`, and a row of the table. The column `failed` names
what fails it, `refused` or `crashed` for the generator, `drc`, `lvs`, `pex` or `lef` for the
sign-off, and `ring` or `centroid` for the project's own checks, several apart by commas. Words
of `why` in backticks must stand in what the generator or the check says, and a refused or
crashed set needs them.

`make test` prints the rows. `tests/test_misses.py` builds each listed set and fails when it no
longer fails as listed, so a mended miss moves to `tests/cases/` and its row is taken out. It
also fails on a case file without a row and on a row without a case file.

| seed | set | failed | why |
| ---: | --- | --- | --- |
| 54 | `mirror_plvt_w3p41_k1x1x1x2_r2_cascoded.toml` | refused | `diffusion lies 15.645 um from the ring's licons` against the `14.915 um` of LU.2 and LU.3: two cascoded rows of 3.41 um mirror fingers and 2.695 um cascodes with four outputs stand too tall for one ring, the generator draws no tap inside the ring, and its validate does not foresee the reach |
