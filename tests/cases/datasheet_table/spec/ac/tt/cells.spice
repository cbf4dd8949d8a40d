* Cells of a test run
* bba_gmr, extracted by the project
.subckt bba_gmr a b
.ends
* bba_ota
.subckt bba_ota a b
.ends
