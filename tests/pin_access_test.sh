#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
check_script=$root/scripts/pin_access.sh
cases=$root/tests/cases
source "$root/tests/checks.sh"

run() {
    "$check_script" "$@" > "$work/out" 2>&1
    status=$?
    sed 's/^/    /' "$work/out"
}

# open pin
run "$cases/pin_access_open.lef" -- rasinel_case_open_pin
check "an open Metal1 pin passes" '[ $status -eq 0 ] &&
    grep -Eq "^rasinel_case_open_pin +A +112 +[1-9]" "$work/out" &&
    [ "$(grep -c "^sg13g2_dfrbp_1 " "$work/out")" -eq 5 ]'

# pin under Metal2
run "$cases/pin_access_covered.lef" -- rasinel_case_covered_pin
check "a pin under a Metal2 obstruction fails" '[ $status -ne 0 ] &&
    grep -Eq "^rasinel_case_covered_pin +A +112 +0 " "$work/out" &&
    grep -q "FAILED, no access on rasinel_case_covered_pin/A" "$work/out"'

# inputs that stop the check
run "$work/absent.lef" -- rasinel_case_open_pin
check "a missing LEF fails" '[ $status -ne 0 ] && grep -q "cannot read $work/absent.lef" "$work/out"'

run "$cases/pin_access_garbled.lef" -- rasinel_case_open_pin
check "a garbled LEF fails" '[ $status -ne 0 ] && grep -q "cannot read .*pin_access_garbled.lef" "$work/out"'

run "$cases/pin_access_open.lef" -- rasinel_case_absent_pin
check "an unknown cell fails" '[ $status -ne 0 ] && grep -q "unknown cell rasinel_case_absent_pin" "$work/out"'

FLOW_HOME=$work/nokit run "$cases/pin_access_open.lef" -- rasinel_case_open_pin
check "a made-up platform path fails" '[ $status -ne 0 ] && grep -q "cannot read $work/nokit/" "$work/out"'

# openroad that dies or says nothing
mkdir -p "$work/crash" "$work/silent"
printf '#!/bin/sh\necho placing\nkill -SEGV $$\n' > "$work/crash/openroad"
printf '#!/bin/sh\nexit 0\n' > "$work/silent/openroad"
chmod +x "$work/crash/openroad" "$work/silent/openroad"
PATH=$work/crash:$PATH run "$cases/pin_access_open.lef" -- rasinel_case_open_pin
check "a crashed openroad fails" '[ $status -ne 0 ] && grep -q "status 139 and no verdict" "$work/out"'
PATH=$work/silent:$PATH run "$cases/pin_access_open.lef" -- rasinel_case_open_pin
check "an openroad without a verdict fails" '[ $status -ne 0 ] && grep -q "status 0 and no verdict" "$work/out"'

run "$cases/pin_access_open.lef"
check "no cell list is a usage error" '[ $status -ne 0 ] && grep -q "^usage:" "$work/out"'

finish
