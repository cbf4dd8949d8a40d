* Cells of a test run
* bba_gmr
.subckt bba_gmr a b
.ends
