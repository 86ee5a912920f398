# Review findings: tests and runs

One row per finding of the design review of the plan (the design-review document, findings R1 to R9), with the
test or run that shows it, the figure it gave, and its status. "Row" means a row of the sign-off configuration:
the specification's locked rows, or the project's own rows added for a finding. Every figure names its run and
whether it comes from the schematic (transistors with estimated wire loads), the model or an extracted layout.

| finding | test or run | figure | status |
|---|---|---|---|
R1_ROW
R2_ROW
R3_ROW
R4_ROW
R5_ROW
R6_ROW
R7_ROW
R8_ROW
R9_ROW
