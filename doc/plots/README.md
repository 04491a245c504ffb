# Plots (generated)

`dco_tuning.png` and `lock_transient.png` are generated files: `plots.py` drew
them from the `spec` folder of the CI run of commit 1954b80 (2026-12-20,
`signoff run signoff/troughtrack.toml` inside `.ci/run` on a clean clone).
Do not edit them; after a new `make test`, redraw them with
`make plots LABEL="CI run of commit ..., date"`.
