* the word in set_word for the next reset
.include tune_bits.inc
alterparam tune_b0 = $&tune_bit0
alterparam tune_b1 = $&tune_bit1
alterparam tune_b2 = $&tune_bit2
alterparam tune_b3 = $&tune_bit3
