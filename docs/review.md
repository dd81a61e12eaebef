# Review table

One line for each finding of the plan's design review (R1 to R11): the run
or row that shows it, its figure where it has run (from the schematic;
command and corner named), or the step that will run it.

| finding | what shows it | figure |
|---|---|---|
