# stands in for icwear in the make tests: prints the command and touches the files that it would write
echo "icwear $*"
case "$1" in
  merge)
    touch "$2" ;;
  histograms)
    while [ $# -gt 0 ]; do
      [ "$1" = --out ] && { mkdir -p "$2"; touch "$2/histograms.md"; }
      shift
    done ;;
  age)
    while [ $# -gt 0 ]; do
      case "$1" in
        --out) out=$2 ;;
        --corner) corner=$2 ;;
      esac
      shift
    done
    for name in "$corner" "eol_$corner"; do
      mkdir -p "$out/liberty/$name"
      touch "$out/liberty/$name/manifest.txt"
    done ;;
esac
