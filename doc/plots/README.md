# Plots (generated)

`dco_tuning.png` and `lock_transient.png` are generated files: `plots.py` drew
them from the `spec` folder of the CI run of commit 82b4ed2 (2026-12-21,
`.ci/run` on a clean clone, `signoff run signoff/troughtrack.toml`, verdict
SIGNOFF OPEN). Do not edit them. After a new `make test`, redraw them with
`make plots LABEL="CI run of commit ..., date"`.

`quad_layout.png` is a generated file: `layout/plot.py` draws it from the GDS
that `layout/quad.py` writes (`make layout-plot`). Redraw it whenever the
drawing changes.
