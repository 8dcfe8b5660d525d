# Design review: the project's table

One row per finding of the plan's first design review (the shared "Design
review of the liagm plan (first round)"), with the test or run that closes
it, or "open" and the step of the plan's order of work (architecture, §13)
that will close it. Issue numbers are those of the project's issue list.

| # | finding | state | closed by (test or run), or what is still open |
|---|---|---|---|
| 1 | node X level | open | first-pass sizing (§13 step 3): the 27-point DC table and the I5/I3 ratio test |
| 2 | ol input CM | open | benches (§13 step 4): the shared operating-point include and the test holding every bench's input and output CM within 1 mV |
| 3 | CM loop inside the block | open | benches (§13 step 4): the loop bench's cm_ugf_mhz and cm_pm_deg, compared with a CM step's rise time |
| 4 | mult | closed (issue 2) | `tests/test_mirror.py`: the rendered 1:4 ra_mirror at .op gives a current ratio of 4 within 5 %, and the same netlist with `m` taken out and `mult` left gives 1 within 5 %; `tests/test_layout.py::test_template_writes_m_with_an_equal_mult`; ra_mirror passes lvs in `signoff run signoff/ra_cl.toml` (2 devices and 3 ports match) |
| 5 | finger width and the .op agreement | open | the unit finger widths are in `liagm/kit.py` and the layout refuses any other (`tests/test_kit.py::test_finger_width_off_the_unit_list_fails`); tables per finger width (§13 step 2) and `liagm opcheck` with its known-miss list (step 3) are not built |
| 6 | table grid too narrow | open | tables (§13 step 2): the off-grid look-up test and the fault's look-up path |
| 7 | pending wildcard | closed (issue 2) | `tests/test_pending.py::test_no_row_is_a_wildcard`: every row of signoff/pending names one item; the lock's `ra_cl:*` is narrowed to one row per failing spec row |
| 8 | noise and slew budget | open | first-pass sizing (§13 step 3): the noise hand check against .noise within 20 % at tt |
| 9 | fault builds re-size | open | the first faults (layout check, issue 3) build with `liagm layout` alone; the netlist faults come with render (§13 step 3) |
| 10 | unbounded counts | open | tables and bench (§13 steps 2 and 4) print their run counts; the CI wall time of this issue is in its closing note |
| 11 | phase wrap and voided runs | open | benches (§13 step 4): measurement tests on ideal two-pole, unstable three-pole and first-order circuits |
