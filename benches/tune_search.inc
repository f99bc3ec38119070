* the word whose |Q/I| at the amplifier outputs lies closest to one, on nominal devices
* a mismatch run draws its sample again after the search, so the word is held for every sample
* mismatch_on follows MC_MM_SWITCH through every reset, so its first value is kept
let mismatch_run = mismatch_on
if mismatch_run > 0.5
  alterparam MC_MM_SWITCH = 0
  reset
end

* bisection on |Q/I|, which falls as the word rises
* Words -1 and 16 stand for ratios above and below one, so a ratio on the same side of one at
* every word still ends on word 0 or 15. The two bracketing words are compared as a full sweep would.
let low_word = -1
let high_word = 16
let low_error = 1e9
let high_error = 1e9
while high_word - low_word > 1
  let set_word = floor((low_word + high_word)/2)
.include tune_sources.inc
  ac lin 1 $&freq_hz $&freq_hz
  let ratio = mag(v($tune_q_p) - v($tune_q_n))/mag(v($tune_i_p) - v($tune_i_n))
  if ratio >= 1
    let low_word = set_word
    let low_error = abs(ln(ratio))
  else
    let high_word = set_word
    let high_error = abs(ln(ratio))
  end
  destroy all
end
let best_word = low_word
let best_error = low_error
if high_error < low_error
  let best_word = high_word
  let best_error = high_error
end
let set_word = best_word
.include tune_word.inc

* a mismatch run needs a reset to draw its sample again, a nominal one only sets the sources
if mismatch_run > 0.5
  alterparam MC_MM_SWITCH = 1
  reset
else
.include tune_sources.inc
end
let tune_word = best_word
let tune_residue_db = 20*best_error/ln(10)
print tune_word tune_residue_db
