# Recorded run

The files of this folder were copied from these runs by `python3 -m megamotioncolumn.datasheet record`, which `make figures` calls.

| Files | Commit | Date | Command | Cores |
|---|---|---|---|---|
| megamotioncolumn_values.csv, core4_values.csv | baba2a1 | 2026-12-23 | `.ci/run` on a clean clone | 8 |
| model_typ.json, model_slow.json, model_fast.json | 7e85cfd with uncommitted changes to the model bench and its decks | 2026-12-23 15:32 UTC | `signoff sim signoff/megamotioncolumn.toml model --corner CORNER`, one run a corner | 8 |
