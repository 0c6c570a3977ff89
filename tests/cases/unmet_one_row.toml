# A damaged list of unmet figures: one row. `make release UNMET=this` must refuse and name it.
[[row]]
id = "case-row"
item = "a figure not met (test input)"
target = "met"
measured = "not met"
issue = 12
check = "tests/test_unmet.py::test_release_refused_with_a_row"
