# Measurement code notes

These notes record what failed while the waveform reader and the loop timing measurements were built, and what changed as a result. The measurements themselves are described in the docstrings of `lorset/waveform.py` and `lorset/timing.py`.

## Header names with spaces

What failed: splitting the wrdata header on whitespace gave more names than columns, so `read_wrdata` rejected a valid file.

Cause: ngspice-45 writes each name as a left-justified field one character narrower than a value column (15 characters at the default precision). An expression keeps its spaces in its name (`v(a) - v(b)`), and a name of 15 characters or more is followed by a single space only (`branch_current_of_v1 v(a) - v(b)`).

Fix: the reader joins tokens across a single space while the name is shorter than the field, and also when an operator or an open parenthesis sits at the gap, because ngspice would have parsed such a name into its neighbour. A header that still does not give one name per column is rejected, and you should then name the vectors with `let`.

Run: `ngspice -b wrdata_rc.sp` in `tests/cases`, read by `test_reads_ngspice_file`.

## Ambiguous header readings

What failed: an earlier reader tried every split that the field layout allows and found two readings of the header above, the second ending in the name `- v(b)`.

Cause: after a long name the layout alone cannot tell a separating space from a space inside an expression.

Fix: the operator rule in the section above, which leaves one reading.

Run: `test_reads_subset_in_any_case` and the garbled-file tests in `tests/test_waveform.py`.

## Appended blocks

What failed: a file written twice with `set appendwrite` was reported as a row of the wrong length, which hides the cause.

Cause: the row width was checked before the values were parsed, and the second header has more tokens than a row.

Fix: values are parsed first, so the second header is reported as a non-numeric line with its line number.

Run: `test_appended_block`.
