# Attempts

Records of three attempts at a row that analysis shows out of reach, as the
project's rules ask before such a row may stand unmet with its best figure
(the owner of the limits then adds `out_of_reach` to the locked file).

None yet: every row that a built bench measures was met in the CI run of
2026-12-20 (README, "Results"); the rows still open have no bench yet and
stand on `signoff/pending`.
