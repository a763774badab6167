* The cells of bench reset
