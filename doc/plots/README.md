# Plots (generated)

`dco_tuning.png`, `lock_transient.png`, `loop_pair.png` and `phase_noise.png`
are generated files: `plots.py` drew them from the `spec` folder of the CI run
of commit 3f04bd8 (2026-12-21, `.ci/run` on a clean clone, `make test`,
verdict SIGNOFF OPEN). Do not edit them. After a new `make test`, redraw them
with `make plots LABEL="CI run of commit ..., date"`. The run must hold the
loop bench's ten-cycle pair at tt, ss_hot and ff_cold and the blocks bench's
jitter figures at tt.

`quad_layout.png` is a generated file: `layout/plot.py` draws it from the GDS
that `layout/quad.py` writes (`make layout-plot`). Redraw it whenever the
drawing changes.
