#!/bin/sh
# corner crossings of the block benches, and the channel at the ends of the IREF range
set -u
out=build/crossings
mkdir -p $out

run() {
    config=$1
    name=$2
    shift 2
    signoff sim crossings/$config.toml "$@" --samples 0 -j 1 --out $out/$name >$out/$name.log 2>&1
    echo "signoff sim crossings/$config.toml $* --samples 0" >$out/$name.cmd
}

for bench in comparator_cm trim_dac_dc string_taps shifter_tran; do
    for corner in slow fast_hot_low_supply ss_passives_bcs ff_passives_wcs; do
        run crossings ${bench}_$corner $bench --corner $corner &
    done
    wait
done

run crossings channel_k10_iref8 channel_k10 --corner typical --at iref_dc=8u &
run crossings channel_k10_iref12 channel_k10 --corner typical --at iref_dc=12u &
for corner in typical slow fast; do
    run crossings channel_k10_trtol1_$corner channel_k10 --corner $corner -D xtrtol=1 &
done
wait

# a missed row is recorded, not an error; a run that printed no figure stops the report
python3 crossings/report.py $out >$out/crossings.rst && cp $out/crossings.rst doc/crossings.rst
