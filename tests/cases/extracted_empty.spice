* an extraction with no device, written by hand for tests/extracted_model.test
.subckt hb_nmccb INP INN OUT VDD VSS
.ends hb_nmccb
