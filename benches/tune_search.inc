* the word whose |Q/I| at the amplifier outputs lies closest to one, on nominal devices
* a mismatch run draws its sample again after the search, so the word is held for every sample
* mismatch_on follows MC_MM_SWITCH through every reset, so its first value is kept
let mismatch_run = mismatch_on
if mismatch_run > 0.5
  alterparam MC_MM_SWITCH = 0
  reset
end
let best_word = 0
let best_error = 1e9
let word = 0
while word < 16
  let set_word = word
.include tune_sources.inc
  ac lin 1 $&freq_hz $&freq_hz
  let ratio = mag(v($tune_q_p) - v($tune_q_n))/mag(v($tune_i_p) - v($tune_i_n))
  let error = abs(ln(ratio))
  if error < best_error
    let best_error = error
    let best_word = word
  end
  destroy all
  let word = word + 1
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
