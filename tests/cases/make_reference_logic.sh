#!/usr/bin/env bash
# Reference copy of the calibration search
# Writes the logic as it stood before the direct IDLE exit, module renamed, for the reset-release comparison.
set -euo pipefail
cd "$(dirname "$0")/../.."
commit=3fec958
{
    echo "// Calibration search before the direct IDLE exit"
    echo "// Written by tests/cases/make_reference_logic.sh from logic/cal_search.sv at commit $commit, module renamed"
    git show "$commit:logic/cal_search.sv" | sed '1d' | sed 's/^module cal_search #/module cal_search_reference #/'
} > tests/cases/cal_search_reference.sv
echo "wrote tests/cases/cal_search_reference.sv from commit $commit"
