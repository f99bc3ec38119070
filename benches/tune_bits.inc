* bits of the word in set_word
let tune_bit0 = set_word - 2*floor(set_word/2)
let tune_bit1 = floor(set_word/2) - 2*floor(set_word/4)
let tune_bit2 = floor(set_word/4) - 2*floor(set_word/8)
let tune_bit3 = floor(set_word/8)
