#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# extract.sh : parasitic extraction of the gain block layout
# ---------------------------------------------------------------------------
set -euo pipefail

cell=darlington
gds=build/gds/$cell.gds
schematic=build/netlist/$cell.spice
config=signoff/$cell.toml
labels=${PEX_LABELS:-}
kpex_version=0.11.1
reduce_tau=0.1p
cthresh=10a
python=${KPEX_PYTHON:-/root/.pyenv/versions/3.12.1/bin/python}
venv=build/venv-kpex
out=build/pex
here=$(dirname "$0")

fallback=${PEX_FALLBACK:-0}
install_only=0
for argument in "$@"; do
    case $argument in
        --fallback) fallback=1 ;;
        --install) install_only=1 ;;
        *) echo "extract.sh: unknown argument $argument" >&2; exit 2 ;;
    esac
done

# ---------------------------------------------------------------------------
# Inputs and stale results
# ---------------------------------------------------------------------------
check_inputs() {
    local input
    for input in "$gds" "$schematic" "$config"; do
        [[ -s $input ]] || { echo "extract.sh: missing $input" >&2; exit 1; }
    done
    [[ -n $labels ]] || labels=$(target/release/letloop probes "design/$cell.toml") ||
        { echo "extract.sh: no probed nets from letloop" >&2; exit 1; }
    mkdir -p "$out"
    rm -f "$out/$cell.spice" "$out/$cell.full.spice" "$out/extractor.txt"
}

# ---------------------------------------------------------------------------
# klayout-pex
# ---------------------------------------------------------------------------
install_kpex() {
    if [[ $("$venv/bin/kpex" --version 2>/dev/null) == "kpex $kpex_version" ]]; then
        return 0
    fi
    if [[ ! -x $python ]]; then
        echo "extract.sh: no Python 3.12 at $python for klayout-pex; install pyenv's 3.12.1 or set KPEX_PYTHON" >&2
        return 1
    fi
    rm -rf "$venv"
    "$python" -m venv "$venv" &&
        "$venv/bin/pip" install --quiet --disable-pip-version-check "klayout-pex==$kpex_version"
}

run_kpex() {
    local run=$out/kpex
    local seconds=$SECONDS

    echo "extract.sh: klayout-pex $kpex_version, 2.5D engine in RC mode"
    install_kpex || { echo "extract.sh: klayout-pex $kpex_version did not install" >&2; return 1; }

    # schematic with the labelled nets as ports
    "$venv/bin/python" "$here/pex_netlist.py" schematic --cell "$cell" \
        --schematic "$schematic" --labels "$labels" --out "$out/labelled.spice" || return 1

    # keep the LVS cache, drop earlier results
    mkdir -p "$run"
    find "$run" -mindepth 1 -maxdepth 1 ! -name .kpex_cache -exec rm -rf {} +
    rm -f "$out/kpex_result.json"

    # Without --blackbox the MIM plates come out as wiring capacitance and the
    # cap_cmim devices are dropped. The full RC network has about 5000 nodes,
    # which makes a transient bench run minutes at each corner, so TICER
    # removes the nodes whose time constant is below 0.1 ps. klayout-pex's
    # own admittance check of the reduction cannot run at this size, so the
    # full netlist is kept beside the reduced one for comparison.
    if ! "$venv/bin/kpex" extract --pdk ihp-sg13g2 --threads 2 \
            --gds "$gds" --schematic "$out/labelled.spice" --cell "$cell" \
            --2.5D --mode RC --blackbox y --check y --out-dir "$run" \
            --reduce ticer --reduce-tau "$reduce_tau" \
            --out-result "$out/kpex_result.json" > "$out/kpex.log" 2>&1; then
        echo "extract.sh: klayout-pex failed, see $out/kpex.log" >&2
    fi

    # the run result says whether the netlist is whole
    "$venv/bin/python" "$here/pex_netlist.py" netlist --cell "$cell" \
        --schematic "$schematic" --labels "$labels" \
        --result "$out/kpex_result.json" --out "$out/$cell.full.spice" || return 1
    # The reduced network keeps about 12,300 capacitors, 7,600 of them below
    # 10 aF and 14 fF together; they fill a third of the matrix that every
    # step of a transient factors. In the netlist the benches simulate, each
    # wiring capacitor below 10 aF moves to VSS at both its ends, summed into
    # one capacitor a node, as extractors lump coupling below a threshold;
    # 10 aF is the threshold below which Magic's ext2spice leaves capacitors
    # out by default (cthresh 0.01 fF). The substrate is VSS, and the
    # extraction keeps no tie to name it.
    "$venv/bin/python" "$here/pex_netlist.py" netlist --cell "$cell" --reduced \
        --schematic "$schematic" --labels "$labels" --cthresh "$cthresh" --ground VSS \
        --result "$out/kpex_result.json" --out "$out/$cell.kpex.spice" || return 1
    mv "$out/$cell.kpex.spice" "$out/$cell.spice" || return 1
    head -n 1 "$out/$cell.spice" | sed 's/^.*extracted by //' > "$out/extractor.txt"
    echo "extract.sh: klayout-pex took $((SECONDS - seconds)) s"
}

# ---------------------------------------------------------------------------
# signoff fallback (Magic)
# ---------------------------------------------------------------------------
# The configuration points extracted at $pex, the file made here, so the
# fallback clears that variable and signoff extracts with Magic.
run_fallback() {
    local seconds=$SECONDS

    echo "extract.sh: signoff extract (Magic)"
    rm -f "build/extracted/$cell.spice"
    signoff extract -j 2 -D pex= "$config" "$cell" || return 1
    [[ -s build/extracted/$cell.spice ]] || return 1
    grep -q -i "^\.subckt $cell " "build/extracted/$cell.spice" || return 1

    cp "build/extracted/$cell.spice" "$out/$cell.spice" || return 1
    echo "signoff $(signoff --version | awk '{print $2}') extract (Magic $(magic --version))" \
        > "$out/extractor.txt"
    echo "extract.sh: signoff extract took $((SECONDS - seconds)) s"
}

# Benches probe the HBT terminals by these names.
check_labels() {
    local label
    for label in $labels; do
        grep -q -E "(^|[[:space:]])$label([[:space:]]|$)" "$out/$cell.spice" || {
            echo "extract.sh: net $label is missing from $out/$cell.spice" >&2
            return 1
        }
    done
}

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------
if [[ $install_only == 1 ]]; then
    install_kpex || { echo "extract.sh: klayout-pex $kpex_version did not install" >&2; exit 1; }
    exit 0
fi

check_inputs
if [[ $fallback == 1 ]]; then
    echo "extract.sh: fallback forced"
elif run_kpex && check_labels; then
    echo "extract.sh: wrote $out/$cell.spice with $(cat "$out/extractor.txt")"
    exit 0
else
    rm -f "$out/$cell.spice" "$out/extractor.txt"
    echo "extract.sh: klayout-pex gave no usable netlist, using signoff's extraction" >&2
fi

if ! { run_fallback && check_labels; }; then
    rm -f "$out/$cell.spice" "$out/extractor.txt"
    echo "extract.sh: signoff extract failed, no extracted netlist" >&2
    exit 1
fi
echo "extract.sh: wrote $out/$cell.spice with $(cat "$out/extractor.txt")"
