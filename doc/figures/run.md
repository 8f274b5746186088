# Recorded run

The files of this folder were copied from these runs by `python3 -m megamotioncolumn.datasheet record`, which `make figures` calls.

| Files | Commit | Date | Command | Cores |
|---|---|---|---|---|
| megamotioncolumn_values.csv, core4_values.csv | 338da86 | 2026-12-25 16:24 UTC | `.ci/run` on a clean clone with ../shared beside it, empty HOME, nothing else running | 8 |
| model_typ.json, model_slow.json, model_fast.json | 338da86 | 2026-12-25 16:24 UTC | `.ci/run` on a clean clone with ../shared beside it, empty HOME, nothing else running | 8 |
| sequencer_flow.txt | 338da86 | 2026-12-25 16:24 UTC | `.ci/run` on a clean clone with ../shared beside it, empty HOME, nothing else running | 8 |
