#!/bin/bash
# command-line behaviour of rasinel: reruns, failures and what they leave behind
set -u
tool=$1
cases=$2
cells=$3
source "$(dirname "$0")/checks.sh"

# two runs on one stick
for stick in "$cases/columns_17_straps.stick" "$cases/resistor_divider.stick" "$cases/differential_pair.stick" \
    "$cells/rasinel_sccerrb_1/rasinel_sccerrb_1.stick"; do
    name=$(basename "$stick" .stick)
    "$tool" layout "$stick" --gds "$work/a.gds" --lef "$work/a.lef" --report "$work/a.txt" > /dev/null
    "$tool" layout "$stick" --gds "$work/b.gds" --lef "$work/b.lef" --report "$work/b.txt" > /dev/null
    check "reruns of $name give the same GDS" '[ -s "$work/a.gds" ] && cmp -s "$work/a.gds" "$work/b.gds"'
    check "reruns of $name give the same LEF" '[ -s "$work/a.lef" ] && cmp -s "$work/a.lef" "$work/b.lef"'
    check "reruns of $name give the same route report" '[ -s "$work/a.txt" ] && cmp -s "$work/a.txt" "$work/b.txt"'
    check "the route report of $name has no line twice" '[ -z "$(sort "$work/a.txt" | uniq -d)" ]'
done

# rip-up limit reached: a message naming the net, an older output kept as it was and no other file
mkdir "$work/c"
echo stale > "$work/c/c.gds"
"$tool" layout "$cases/congested.stick" --gds "$work/c/c.gds" --lef "$work/c/c.lef" --ripups 5 2> "$work/c.err"
status=$?
check "an unroutable stick exits non-zero" '[ $status -ne 0 ]'
check "the message names the cell and the net" 'grep -q "rasinel_case_congested: net N[0-9]* is unrouted after 5 rip-ups" "$work/c.err"'
check "a failed run keeps an older output as it was and writes nothing else" \
    '[ "$(cat "$work/c/c.gds")" = stale ] && [ "$(ls -A "$work/c")" = c.gds ]'

# a buffer in four sites that the router cannot finish
"$tool" layout "$cases/inverter_pair.stick" --gds "$work/n.gds" --lef "$work/n.lef" 2> "$work/n.err"
status=$?
check "a four-site buffer exits non-zero at the rip-up limit" '[ $status -ne 0 ] && grep -q "rasinel_test_buf: net " "$work/n.err"'
check "a four-site buffer leaves no layout" '[ ! -e "$work/n.gds" ] && [ ! -e "$work/n.lef" ]'

# garbled sticks
for name in unknown_net missing_width off_grid truncated unknown_keyword unknown_device; do
    "$tool" layout "$cases/$name.stick" --gds "$work/g.gds" 2> "$work/g.err"
    status=$?
    check "$name fails with its file and line" '[ $status -ne 0 ] && grep -q "$name.stick:[0-9][0-9]*: " "$work/g.err" && [ ! -e "$work/g.gds" ]'
done

# faulty sticks: file, line and a plain message, no output and the stick unchanged
expect() {
    local name=$1 message=$2 line=${3:-[0-9][0-9]*}
    local before after
    before=$(md5sum < "$cases/$name.stick")
    rm -rf "$work/f" && mkdir "$work/f"
    "$tool" layout "$cases/$name.stick" --gds "$work/f/f.gds" --lef "$work/f/f.lef" --report "$work/f/f.txt" 2> "$work/f.err"
    local status=$?
    after=$(md5sum < "$cases/$name.stick")
    check "$name fails at its line: $message" \
        '[ $status -ne 0 ] && grep -q "$name.stick:$line: .*$message" "$work/f.err" && [ -z "$(ls -A "$work/f")" ] && [ "$before" = "$after" ]'
}
expect width_0p10_nmos "w = 0.1 um must lie between 0.3 and 0.77 um"
expect width_0p20_nmos "w = 0.2 um must lie between 0.3 and 0.77 um"
expect width_0p78_nmos "w = 0.78 um must lie between 0.3 and 0.77 um"
expect width_1p135_pmos "w = 1.135 um must lie between 0.3 and 1.13 um"
expect width_1e20 "w = 1e20 um is out of range"
expect width_inf "w = inf is not a finite number"
expect width_nan "w = nan is not a finite number"
expect unused_pin "pin B is used by no device"
expect unused_pin_net "pin B is used by no device"
expect cell_name_bytes "cell name rasinel_case_.xff.xfe is not letters"
expect net_name_bytes "net name N.xc3( is not letters"
expect resistor_missing_length "resistor RBOTTOM has no l"
expect resistor_off_grid "w = 0.502 is off the 5 nm grid"
expect resistor_narrow "w = 0.45 um is below the rppd minimum width of 0.5 um"
expect resistor_zero_series "series = 0 must be at least 1"
expect resistor_unknown_net "unknown net VSSS on resistor RBOTTOM"
expect differential_unknown_template "unknown template diff"
expect differential_bias_not_port "bias net NBIAS is not a port"
expect differential_bias_in_row "bias net NBIAS in a row cell"
expect ports_without_supplies "the ports leave out the supply VDD" 3
expect port_twice "port A listed twice" 3
expect ports_twice "ports given twice, first at line 3" 4
expect pin_twice "pin A given twice, first at line 4" 6
expect supply_same "supply names VDD as both power and ground" 4
expect supply_twice "supply given twice, first at line 4" 5
expect cell_twice "cell given twice, first at line 2" 3
expect axis_nan "axis = nan is not a finite number" 8
expect axis_trailing "value of axis is not a number: 1abc" 8
expect axis_twice "axis given twice, first at line 8" 9
expect pin_not_port "pin B is not a port" 6
expect order_unknown_net "unknown net YY in order" 8
expect byte_order_mark "the file starts with a UTF-8 byte order mark" 1
expect cell_name_256 "cell name of 256 characters is over the limit of 255" 2

# a name at the limit reaches every output
"$tool" layout "$cases/cell_name_255.stick" --gds "$work/l.gds" --lef "$work/l.lef" > /dev/null 2> "$work/l.err"
status=$?
check "a cell name of 255 characters is laid out" \
    '[ $status -eq 0 ] && grep -q "^MACRO rasinel_case_x\{242\}$" "$work/l.lef" && grep -q "rasinel_case_x\{242\}" "$work/l.gds"'

# a cell name of 70,000 characters fails at read, without writing
long=$work/long.stick
{
    printf 'cell rasinel_case_'
    head -c 69987 /dev/zero | tr '\0' x
    printf '\nports A Y VDD VSS\npin A left input\npin Y right output\n'
    printf 'device MP1 pmos gate=A source=VDD drain=Y w=0.74 l=0.13\ndevice MN1 nmos gate=A source=VSS drain=Y w=0.50 l=0.13\n'
    printf 'column MP1 MN1\ncolumn - -\nend\n'
} > "$long"
long_before=$(md5sum < "$long")
"$tool" layout "$long" --gds "$work/long.gds" 2> "$work/long.err"
status=$?
check "a cell name of 70,000 characters fails at its line" \
    '[ $status -ne 0 ] && grep -q "long.stick:1: cell name of 70000 characters is over the limit of 255" "$work/long.err" && [ ! -e "$work/long.gds" ] && [ "$(md5sum < "$long")" = "$long_before" ]'

# the access regions of a one-column inverter, refused before routing with the width they need
"$tool" layout "$cases/inverter_one_column.stick" --gds "$work/a.gds" 2> "$work/a.err"
status=$?
check "a one-column inverter is refused with its pins, columns and needed width" \
    '[ $status -ne 0 ] && grep -q "2 pins in 1 column, 1.44 um wide: .* no way across for net Y; .* a cell at least 1.92 um wide" "$work/a.err" && ! grep -q rip-up "$work/a.err"'
"$tool" layout "$cases/inverter_two_columns.stick" --gds "$work/a.gds" > /dev/null 2> "$work/a.err"
status=$?
check "the same inverter in two columns is laid out" '[ $status -eq 0 ] && [ -s "$work/a.gds" ]'

# a stick of 56,000 columns fails at the first column over the limit
big=$work/big.stick
{
    printf 'cell rasinel_case_big\nports A Y VDD VSS\npin A left input\npin Y right output\n'
    awk 'BEGIN { for (k = 0; k < 56000; k++) printf "device MP%d pmos gate=A source=VDD drain=Y w=0.74 l=0.13\n", k }'
    awk 'BEGIN { for (k = 0; k < 56000; k++) printf "column MP%d -\n", k }'
    echo end
} > "$big"
"$tool" layout "$big" --gds "$work/big.gds" 2> "$work/big.err"
status=$?
check "a 56,000-column stick fails at its column limit" \
    '[ $status -ne 0 ] && grep -q "big.stick:56205: column 201 is over the limit of 200 columns" "$work/big.err" && [ ! -e "$work/big.gds" ]'

# outputs that would overwrite the stick, a folder or each other
stick=$cases/buffer.stick
cp "$stick" "$work/in.stick"
for option in gds lef report shapes; do
    others=(--gds "$work/o.gds")
    [ "$option" = gds ] && others=()
    "$tool" layout "$work/in.stick" "${others[@]}" --$option "$work/in.stick" 2> "$work/o.err"
    status=$?
    check "--$option naming the stick is refused and the stick survives" \
        '[ $status -ne 0 ] && grep -q "names the input stick" "$work/o.err" && cmp -s "$stick" "$work/in.stick" && [ ! -e "$work/o.gds" ]'
done
mkdir "$work/empty"
"$tool" layout "$stick" --gds "$work/o.gds" --report "$work/empty" 2> "$work/o.err"
status=$?
check "--report naming a folder is refused and the folder stays" \
    '[ $status -ne 0 ] && grep -q "names a folder" "$work/o.err" && [ -d "$work/empty" ] && [ ! -e "$work/o.gds" ]'
"$tool" layout "$stick" --gds "$work/o.gds" --lef "$work/o.gds" 2> "$work/o.err"
status=$?
check "two outputs naming one file are refused" '[ $status -ne 0 ] && grep -q "name the same file" "$work/o.err" && [ ! -e "$work/o.gds" ]'
touch "$work/plain"
"$tool" layout "$stick" --gds "$work/o.gds" --lef "$work/plain/o.lef" 2> "$work/o.err"
status=$?
check "a LEF that cannot be written leaves no GDS" '[ $status -ne 0 ] && [ ! -e "$work/o.gds" ] && [ -z "$(ls -A "$work" | grep -e "^\.o\.gds")" ]'
for value in abc 5x -1 ""; do
    "$tool" layout "$stick" --gds "$work/o.gds" --ripups "$value" 2> "$work/o.err"
    status=$?
    check "--ripups '$value' is refused by name" \
        '[ $status -ne 0 ] && grep -q -- "--ripups needs a whole number" "$work/o.err" && [ ! -e "$work/o.gds" ]'
done

# outputs that exist and are no regular file are refused before the stick is read, and stay as they were
special=$work/special
mkdir "$special"
mknod "$special/null" c 1 3
mkfifo "$special/fifo"
ln -s /proc/self/fd/1 "$special/out"
printf 'garbage\n' > "$special/garbage.stick"
kind() { stat -c '%F %t:%T' "$1"; }
node_before=$(kind "$special/null")
for input in "$stick" "$special/garbage.stick"; do
    "$tool" layout "$input" --gds "$special/null" 2> "$work/o.err"
    status=$?
    check "--gds naming a character device is refused for $(basename "$input") and the node stays" \
        '[ $status -ne 0 ] && grep -q -- "--gds names a character device, which is not replaced" "$work/o.err" && [ "$(kind "$special/null")" = "$node_before" ]'
done
timeout 20 "$tool" layout "$stick" --gds "$work/o.gds" --lef "$special/fifo" 2> "$work/o.err"
status=$?
check "--lef naming a FIFO is refused without opening it" \
    '[ $status -ne 0 ] && [ $status -ne 124 ] && grep -q -- "--lef names a FIFO" "$work/o.err" && [ -p "$special/fifo" ] && [ ! -e "$work/o.gds" ]'
"$tool" layout "$stick" --gds "$work/o.gds" --report "$special/out" 2> "$work/o.err"
status=$?
check "--report naming a symlink is refused and the link stays" \
    '[ $status -ne 0 ] && grep -q -- "--report names a symlink" "$work/o.err" && [ "$(readlink "$special/out")" = /proc/self/fd/1 ] && [ ! -e "$work/o.gds" ]'
ln -s "$work/in.stick" "$special/linked.gds"
"$tool" layout "$work/in.stick" --gds "$special/linked.gds" 2> "$work/o.err"
status=$?
check "--gds naming a symlink to the stick is refused and the stick survives" \
    '[ $status -ne 0 ] && grep -q -- "--gds names a symlink" "$work/o.err" && cmp -s "$stick" "$work/in.stick"'
ln "$work/in.stick" "$special/hard.gds"
"$tool" layout "$work/in.stick" --gds "$special/hard.gds" 2> "$work/o.err"
status=$?
check "--gds naming a hard link of the stick is refused and the stick survives" \
    '[ $status -ne 0 ] && grep -q -- "--gds names the input stick" "$work/o.err" && cmp -s "$stick" "$work/in.stick"'

# sticks and stale files named like the writer's temporary files are neither read nor written
mkdir "$work/t"
cp "$stick" "$work/t/buf.partial"
"$tool" layout "$work/t/buf.partial" --gds "$work/t/buf" > /dev/null 2> "$work/o.err"
status=$?
check "a stick named buf.partial survives a run that writes buf" \
    '[ $status -eq 0 ] && cmp -s "$stick" "$work/t/buf.partial" && [ "$(head -c 4 "$work/t/buf" | od -An -tx1 | tr -d " ")" = 00060002 ]'
mkdir "$work/t/out"
cp "$stick" "$work/t/x.stick"
ln -s "$work/t/x.stick" "$work/t/out/x.gds.partial"
"$tool" layout "$work/t/x.stick" --gds "$work/t/out/x.gds" > /dev/null 2> "$work/o.err"
status=$?
check "a stale x.gds.partial symlink to the stick is left alone" \
    '[ $status -eq 0 ] && cmp -s "$stick" "$work/t/x.stick" && [ -L "$work/t/out/x.gds.partial" ] && [ "$(ls -A "$work/t/out" | wc -l)" -eq 2 ]'
check "a successful run leaves no temporary file" '[ -z "$(ls -A "$work/t" | grep -v -x -e buf -e buf.partial -e out -e x.stick)" ]'

# a write cut short by the file size limit removes its temporary files
mkdir "$work/z"
(ulimit -f 1; "$tool" layout "$cases/columns_17_straps.stick" --gds "$work/z/z.gds" --lef "$work/z/z.lef" > /dev/null 2>&1) 2> /dev/null
status=$?
check "a write over the file size limit fails and leaves the folder empty" '[ $status -ne 0 ] && [ -z "$(ls -A "$work/z")" ]'

# a folder or a FIFO given as the stick
"$tool" layout "$cases" --gds "$work/o.gds" 2> "$work/o.err"
status=$?
check "a folder given as the stick is refused as a folder" \
    '[ $status -ne 0 ] && grep -q "cases:0: is a folder, not a stick" "$work/o.err" && [ ! -e "$work/o.gds" ]'
timeout 20 "$tool" layout "$special/fifo" --gds "$work/o.gds" 2> "$work/o.err"
status=$?
check "a FIFO given as the stick is refused without blocking" \
    '[ $status -ne 0 ] && [ $status -ne 124 ] && grep -q "fifo:0: is not a regular file" "$work/o.err" && [ ! -e "$work/o.gds" ]'

# pair geometry from hand-written route reports of symmetry_pair.stick
geometry() {
    "$tool" symmetry "${2:-$cases/symmetry_pair.stick}" --geometry "$1" > "$work/s.out" 2> "$work/s.err"
}
measured() { [ $status -eq 0 ] && grep -qx "worst pair $1" "$work/s.out" && grep -qx "difference_um2 = $2" "$work/s.out"; }
refused() { [ $status -ne 0 ] && grep -q "$1" "$work/s.err" && ! grep -q difference_um2 "$work/s.out"; }
geometry "$cases/symmetry_mirrored.txt"
status=$?
check "mirrored pairs differ by nothing" 'measured "INN INP" 0'
geometry "$cases/symmetry_notch.txt"
status=$?
check "one shape 5 nm wider gives its strip as the difference" 'measured "OUTN OUTP" 0.0055'
geometry "$cases/symmetry_worst_first.txt"
status=$?
check "the worst pair is found when it comes first" 'measured "INN INP" 0.0105'
geometry "$cases/symmetry_worst_second.txt"
status=$?
check "the worst pair is found when it comes second" 'measured "OUTN OUTP" 0.0055'
geometry "$cases/symmetry_missing.txt"
status=$?
check "a pair net missing from the report fails at its stick line" \
    'refused "symmetry_pair.stick:10: pair net OUTP has no shapes in .*symmetry_missing.txt"'
geometry "$cases/symmetry_garbled.txt"
status=$?
check "a garbled report line fails with its file and line" 'refused "symmetry_garbled.txt:10: expected NET LAYER"'
geometry "$work/absent.txt"
status=$?
check "a missing report fails naming it" 'refused "absent.txt:0: cannot read the file"'
geometry "$cases/symmetry_mirrored.txt" "$work/absent.stick"
status=$?
check "a missing stick fails naming it" 'refused "absent.stick:0: cannot read the file"'
geometry "$cases/symmetry_mirrored.txt" "$cases/buffer.stick"
status=$?
check "a stick without pair nets fails" 'refused "buffer.stick:1: no mirror axis and no pair nets"'
"$tool" symmetry "$cases/symmetry_pair.stick" > "$work/s.out" 2> "$work/s.err"
status=$?
check "symmetry without --geometry is refused" 'refused "usage: "'
with_netlist() {
    "$tool" symmetry "$cases/symmetry_pair.stick" --geometry "$cases/symmetry_mirrored.txt" "$@" > "$work/s.out" 2> "$work/s.err"
}
with_netlist --netlist "$cases/symmetry_pair_netlist.spice"
status=$?
check "the pair nets found in the cell's netlist give the figure" 'measured "INN INP" 0'
with_netlist --netlist "$cases/differential_pair.spice"
status=$?
check "a netlist of another cell fails naming it" 'refused "differential_pair.spice:0: no subcircuit rasinel_case_symmetry_pair"'
with_netlist --netlst "$cases/symmetry_pair_netlist.spice"
status=$?
check "a misspelt netlist option is refused" 'refused "usage: "'

# missing kit
PDK_ROOT= "$tool" layout "$cases/inverter_pair.stick" --gds "$work/k.gds" 2> "$work/k.err"
status=$?
check "no kit, no layout" '[ $status -ne 0 ] && [ ! -e "$work/k.gds" ]'
PDK_ROOT=$work/nokit "$tool" layout "$cases/inverter_pair.stick" --gds "$work/k.gds" 2> "$work/k.err"
status=$?
check "a made-up kit path fails" '[ $status -ne 0 ] && grep -q "cannot read" "$work/k.err"'

finish
