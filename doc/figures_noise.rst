.. Stands in for the table that scripts/datasheet_figures.tcl writes here
.. through make figures from the spec/values.csv of a sign-off run.

No sign-off run has given these figures yet. ``make figures`` writes the
table here from the next one.
