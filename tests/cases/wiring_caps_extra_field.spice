* a capacitor line of five fields, written by hand for tests/wiring_caps.test
Cw0 A VSS 1.5e-15 m=2
