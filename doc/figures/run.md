# Recorded run

The files of this folder were copied from these runs by `python3 -m megamotioncolumn.datasheet record`, which `make figures` calls.

| Files | Commit | Date | Command | Cores |
|---|---|---|---|---|
| megamotioncolumn_values.csv, core4_values.csv | 479885e | 2026-12-23 16:31 UTC | `.ci/run` on a clean clone, empty HOME, nothing else running | 8 |
| model_typ.json, model_slow.json, model_fast.json | 479885e | 2026-12-23 16:31 UTC | `.ci/run` on a clean clone, empty HOME, nothing else running | 8 |
