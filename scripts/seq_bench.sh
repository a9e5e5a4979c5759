#!/bin/bash
# seq bench: the sequencer's self-checking bench and its reset test, in Icarus 13.
# Compiles both with iverilog -g2012 -Wall, runs them with vvp in $SIGNOFF_DIR and prints
# their figures, failures = N and unknown_outputs = N. A failed compile or run, a warning
# from the compiler, or a missing figure line exits non-zero.
set -u
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set: the seq bench runs under signoff}
root=$(pwd)
case "$(iverilog -V 2>&1)" in *"version 13."*) ;; *) echo "seq: Icarus 13 is needed"; exit 1;; esac
rc=0
run() {   # name top bench
    local name=$1 top=$2 tb=$3
    rm -f "$dir/$name.vvp" "$dir/$name.log" "$dir/$name.compile.log"
    if ! iverilog -g2012 -Wall -s "$top" -o "$dir/$name.vvp" "$root/$tb" "$root/rtl/wake_seq.sv" \
            >"$dir/$name.compile.log" 2>&1; then
        echo "seq: $tb does not compile:"; cat "$dir/$name.compile.log"; return 1
    fi
    if [ -s "$dir/$name.compile.log" ]; then
        echo "seq: iverilog warns on $tb:"; cat "$dir/$name.compile.log"; return 1
    fi
    (cd "$dir" && vvp -n "$name.vvp" >"$name.log" 2>&1) || { echo "seq: vvp $name failed:"; tail -20 "$dir/$name.log"; return 1; }
    return 0
}
run seq_tb wake_seq_tb benches/seq/wake_seq_tb.sv || rc=1
run seq_reset wake_seq_reset_tb benches/seq/wake_seq_reset_tb.sv || rc=1
for f in "seq_tb:failures" "seq_reset:unknown_outputs"; do
    log=$dir/${f%%:*}.log; key=${f#*:}
    [ -f "$log" ] || { rc=1; continue; }
    grep -v "^$key = " "$log" | grep -v '\$finish called' | sed 's/ = / : /'
    n=$(grep -c "^$key = [0-9][0-9]*$" "$log")
    if [ "$n" != 1 ]; then
        echo "seq: ${f%%:*} printed $n lines '$key = N' (one expected)"; rc=1
    else
        grep "^$key = " "$log"
    fi
done
exit $rc
