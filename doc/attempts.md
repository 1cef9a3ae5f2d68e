# Attempts at missed limits

Each attempt at a limit of the specification that a measured run missed is recorded here with what changed, the figure and the run. No row of the specification has been missed in a run that produced its figure yet: the rows that the benches in CI measure (startup, pd_current) are met, and the converter rows have not been measured (see `signoff/pending`).
