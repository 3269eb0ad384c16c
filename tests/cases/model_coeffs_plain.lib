* coefficients of a section without mismatch, never zeroed
.param fake_plain_mm = 0.5
