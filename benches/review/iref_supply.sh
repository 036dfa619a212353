#!/bin/sh
# Iref corner runs

set -eu

here=$(cd "$(dirname "$0")" && pwd)
deck="$here/iref_supply.sp"
length=${1:-}
corners=${CORNERS:-"tt ff ss fs sf tt:low ff:low ss:low fs:low sf:low"}
res_low='.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice'

# make a scratch folder
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

echo "corner res temp vdd iref_ua total_ua vgs8 rref_mohm"

for corner in $corners; do
    section=${corner%%:*}
    case $corner in
        *:low) res=low ;;
        *) res=section ;;
    esac
    run="$work/$section-$res"

    # select the corner
    # The kit has no ff, ss, fs or sf section with low resistance, so its
    # low-resistance parameter file is read after the section and overrides it.
    sed -e "s|sky130.lib.spice tt\$|sky130.lib.spice $section|" "$deck" > "$run.sp"
    if [ "$res" = low ]; then
        sed -i -e "/sky130.lib.spice $section\$/a $res_low" "$run.sp"
    fi
    if [ -n "$length" ]; then
        sed -i -e "s|^.param rref_l = .*|.param rref_l = $length|" "$run.sp"
    fi

    # run ngspice on one thread
    echo "running $section with $res resistance" >&2
    OMP_NUM_THREADS=1 ngspice -b "$run.sp" > "$run.log" 2>&1

    # check the log
    # ngspice exits 0 when an operating point fails, so the points are counted.
    if grep -qi 'error\|no convergence\|singular' "$run.log"; then
        echo "failed: $section $res, log follows" >&2
        cat "$run.log" >&2
        exit 1
    fi
    count=$(grep -c '^point ' "$run.log" || true)
    if [ "$count" -ne 9 ]; then
        echo "failed: $section $res printed $count of 9 points" >&2
        cat "$run.log" >&2
        exit 1
    fi

    # print the points
    awk -v section="$section" -v res="$res" '/^point / {
        printf "%s %s %s %s %.4f %.3f %.4f %.4f\n", section, res, $3, $5, $7, $9, $11, $13
    }' "$run.log"
done
