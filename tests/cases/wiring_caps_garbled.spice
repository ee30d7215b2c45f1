* a capacitor of unreadable value, written by hand for tests/wiring_caps.test
Cw0 A VSS 1.5e-15
Cw1 A OUT 2.5q
