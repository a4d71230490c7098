#!/usr/bin/env bash
# writes the broken inputs of tests/cases that are cut from committed files: from
# data/fits/nfet_L0.25.csv a garbled number, a missing gamma_n column, no title line and one
# corner only; from the recorded nfet run log a copy cut before the third noise figure.
# Run from the project root after the fit tables or the fixtures change, then commit the files.
set -eu
source=data/fits/nfet_L0.25.csv
out=tests/cases
title=$(sed -n 1p $source)
header=$(sed -n 2p $source)
first=$(sed -n 3p $source)
# the first row's vt0 (the fourth field) turned into text
{ echo "$title"; echo "$header"; echo "$first" | awk -F, 'BEGIN{OFS=","} {$4 = "0.6x"; print}'; sed -n '4,$p' $source; } >$out/fit_garbled.csv
# the gamma_n column removed from the header and every row
column=$(echo "$header" | tr , '\n' | grep -n '^gamma_n$' | cut -d: -f1)
{ echo "$title"; sed -n '2,$p' $source | cut -d, -f"$column" --complement; } >$out/fit_no_column.csv
sed -n '2,$p' $source >$out/fit_no_title.csv
{ echo "$title"; echo "$header"; echo "$first"; } >$out/fit_one_corner.csv
sed '/^sid3 =/,$d' tests/fixtures/characterise/nfet/run.txt >$out/characterise_log_truncated.txt
# the tt_27c row with beta (the fifth field) doubled, for the gate's refusal
awk -F, 'BEGIN{OFS=","} $1 == "tt_27c" {$5 = 2 * $5} {print}' $source >$out/gate_fit_patched.csv
# the first row of a C-V table with a number turned into text
cv=data/fits/cv_nfet_L1.csv
{ sed -n 1,2p $cv; sed -n 3p $cv | sed 's/,1\.[0-9]*e-14,/,1.6x,/'; sed -n '4,$p' $cv; } >$out/cv_garbled.csv
# the predictions with the second row's iss turned into text
prediction=data/size/prediction.csv
{ sed -n 1,2p $prediction; sed -n 3p $prediction | awk -F, 'BEGIN{OFS=","} {$3 = "n/a"; print}'; sed -n '4,$p' $prediction; } >$out/prediction_garbled.csv
# the running ring's record with its differential output fading by exp(-(t - 20 ns) / 1.7 us), so
# that the last five of its periods keep under 98 % of the swing of the five before
mkdir -p $out/verify_decaying
cp tests/fixtures/verify/running/run.txt $out/verify_decaying/run.txt
awk 'NR == 1 {print; next} {t = $1; f = (t > 20e-9) ? exp(-(t - 20e-9) / 1.7e-6) : 1; printf " %.8e %.8e %s %s %s\n", t, $2 * f, $3, $4, $5}' \
    tests/fixtures/verify/running/record.txt >$out/verify_decaying/record.txt
