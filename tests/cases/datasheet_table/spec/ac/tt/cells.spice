* Cells of a test run
* bba_gmr, extracted by the project
.subckt bba_gmr a b
.ends
