# Recorded run

The files of this folder were copied from these runs by `python3 -m megamotioncolumn.datasheet record`, which `make figures` calls.

| Files | Commit | Date | Command | Cores |
|---|---|---|---|---|
| megamotioncolumn_values.csv, core4_values.csv | 672b3bf | 2026-12-24 05:13 UTC | `make signoff` on a clean clone, empty HOME | 8 |
| model_typ.json, model_slow.json, model_fast.json | 672b3bf | 2026-12-24 05:13 UTC | `make signoff` on a clean clone, empty HOME | 8 |
