* cell, extracted by Magic
Cw0 A B 1e-16
