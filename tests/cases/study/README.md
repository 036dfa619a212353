# Study cases

The locked-grid tables of sf_cold on each op-amp's extracted layout, copied unchanged from `build/study/BLOCK/grid/spec/tid/sf_cold/tid_points.csv` of `make study` at commit 8404c9f. `tests/test_study.py` reads them for the mechanism at the NMOS-input op-amp's least gain point and for the hand figure GB = gm1 / (2 pi Cc) at the dual's least GB point.

| File | Op-amp |
|---|---|
| `opamp_nmos_sf_cold.csv` | NMOS-input op-amp |
| `opamp_pmos_sf_cold.csv` | PMOS-input dual |
