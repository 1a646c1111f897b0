# Review status

Each finding of the design review, with the test or run that shows it and where it stands. Runs named here are
`signoff sim signoff/mbato_synth.toml BENCH --corner CORNER` unless said otherwise.

REVIEW_TABLE
