#!/bin/sh
# ------------------------------------------------------------------------------
# logic_fake_ngspice.sh  --  stand-in for ngspice in tests/logic_bench.test
# ------------------------------------------------------------------------------

# called as: ngspice -b NAME.sp, in the run folder
name=$(basename "$2" .sp)

case "$LOGIC_FAKE_MODE" in
    error)
        echo "Error: unknown subckt: xseq"
        exit 1
        ;;
    garbled)
        cp "$LOGIC_FAKE_CASES/logic_garbled.dat" "$name.dat"
        echo "logic bench run $name complete"
        ;;
    silent)
        cp "$LOGIC_FAKE_CASES/logic_wake.dat" "$name.dat"
        ;;
    limit)
        cp "$LOGIC_FAKE_CASES/logic_wake.dat" "$name.dat"
        echo "logic bench run $name stopped after 150000 time points"
        ;;
    *)
        echo "Error: LOGIC_FAKE_MODE is not set"
        exit 1
        ;;
esac
