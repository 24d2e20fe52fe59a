#!/usr/bin/env bash
# LPAL hold review benches
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
run=build/bench/review
mkdir -p "$run"

# Run one deck and return its errors count; a missing count is a failure
errors_of() {
  local deck=$1
  echo "review: running $deck" >&2
  ngspice -b "bench/review/$deck.sp" > "$run/$deck.out" 2>&1 || { echo "review: ngspice failed on $deck" >&2; return 2; }
  local line
  line=$(grep -E '^errors [0-9]+$' "$run/$deck.out" | tail -1) || true
  if [[ -z $line ]]; then
    echo "review: $deck printed no errors line" >&2
    return 2
  fi
  echo "${line#errors }"
}

# Inputs held low keep the bit, which is the rule for a holding cell
low=$(errors_of lpal_hold_inputs_low)
echo "review: inputs low while holding, errors $low"
if [[ $low != 0 ]]; then
  echo "review: FAIL, the held bit is lost even with every input low"
  exit 1
fi

# Inputs that swap while holding lose the bit; the models must flag this, so it is reported, not passed
swap=$(errors_of lpal_hold_inputs)
echo "review: inputs swapped while holding, errors $swap (the section rule forbids this pattern)"
echo "review: PASS"
