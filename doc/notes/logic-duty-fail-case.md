# logic case of a duty out of the trim's reach

## 1. Failure

On the parameters measured at ss_hot the case duty_fail failed: with the duty set 7 % above its untrimmed value the trim found a code, duty_fail stayed clear and STATUS read 0x0201 (model, logic cases of `signoff sim signoff/argyle.toml model --corner ss_hot`).

## 2. Cause

The 7 % was chosen against the typed trim step of 0.35 %, whose 16 codes reach 5.6 % down. The measured step at ss_hot is 0.811 %, so code 0 reaches 13.0 % down, past 7 %.

## 3. Fix

The case takes its error from the parameters of the run: 2 % more than code 0 reaches down from the detector's flip at 50 - dcd_offset, that is 50 - dcd_offset - duty_untrimmed + 16 trim_step + 2. This gives 9.33 % at tt and 17.63 % at ss_hot, and the case passes at both on the measured files.
