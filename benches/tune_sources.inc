* the word in set_word on the tuning sources, with no reset
.include tune_bits.inc
let level0 = supply*tune_bit0
let level1 = supply*tune_bit1
let level2 = supply*tune_bit2
let level3 = supply*tune_bit3
alter @vtune0[dc] = $&level0
alter @vtune1[dc] = $&level1
alter @vtune2[dc] = $&level2
alter @vtune3[dc] = $&level3
