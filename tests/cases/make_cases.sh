# Generates the rawfiles and logs beside this script from the decks beside it: bash make_cases.sh
set -euo pipefail
cd "$(dirname "$0")"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp ./*.cir "$work/"
cd "$work"

# Several decks fail on purpose, so the exit status of ngspice is not checked.
simulate() {  # deck rawfile log
    ngspice -b -D rawfile="$2" "$1" > "$3" 2>&1 || true
}

variant() {  # deck sed-expression new-deck
    sed "$2" "$1" > "$3"
    if cmp -s "$1" "$3"; then
        echo "make_cases: '$2' changed nothing in $1" >&2
        exit 1
    fi
}

# RAWFILES
simulate rc_step.cir good.raw good.log
variant rc_step.cir 's/^\.temp 27$/.temp 70/' hot.cir
simulate hot.cir hot.raw hot.log
variant rc_step.cir 's/^Vdd vmon 0 1.8$/Vdd vmon 0 PWL(0 1.8 6n 1.8 6.2n 1.795 6.4n 1.8)/' droop.cir
simulate droop.cir droop.raw droop.log
simulate rc_twice.cir twice.raw twice.log
simulate chatter.cir early.raw early.log
simulate rc_ac.cir ac.raw ac.log
simulate rc_noise.cir noise.raw noise.log

# DAMAGED RAWFILES
size=$(stat -c %s good.raw)
head -c $((size - 1000)) good.raw > truncated.raw
LC_ALL=C sed '1,12s/^No\. Points:/No. Pints:/' good.raw > garbled.raw
cmp -s good.raw garbled.raw && { echo "make_cases: garbled.raw is not garbled" >&2; exit 1; }
size=$(stat -c %s noise.raw)
head -c $((size - 200)) noise.raw > noise_truncated.raw
: > empty.raw

# LOGS
simulate latch_op.cir none.raw optran.log
simulate measure.cir none.raw measure.log
ngspice -b measure_raw.cir -r none.raw > rawmeasure.log 2>&1 || true
simulate source_loop.cir none.raw singular.log
simulate vector.cir none.raw vector.log
simulate device.cir none.raw device.log
simulate command.cir none.raw command.log
simulate dropped.cir none.raw dropped.log

cp good.raw hot.raw droop.raw twice.raw early.raw ac.raw ac.log noise.raw noise_truncated.raw truncated.raw garbled.raw empty.raw \
   good.log early.log optran.log measure.log rawmeasure.log singular.log vector.log \
   device.log command.log dropped.log "$OLDPWD/"
