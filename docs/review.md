# electrum-sigma: design review

## 1. Review of the plan

The plan was reviewed once, by reading, against the specification and its locked limits, in three
parts: ordinary operation at the typical corner, limits and mode changes, and budgets. Each finding
below gives its failing case, its fix in the design and the run or test that shows it, with its
result. A second reading of the plan added DR8 and DR9. No limit was eased.

The following table lists the findings.

| DR | failing case | severity | fix | run or test | result |
|---|---|---|---|---|---|
RESULTS_TABLE

## 2. Runs

RUNS_TEXT
