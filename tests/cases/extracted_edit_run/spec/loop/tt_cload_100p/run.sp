* stand-in of a loop deck, written by hand for tests/nmccb_study.test
.include cells.spice
.end
