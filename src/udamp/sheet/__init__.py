"""udamp sheet: the op-amp's datasheet (Markdown, PNG plots, a CACE-format export) from measured
figures only: sources (the run's records and curves), figures (the tables' values), markdown (the
page), check (the committed sheet against a regenerated one and against the run), plots, pictures,
cace (the export), flow (the runs `udamp sheet` makes when no run is given)."""
