# tools and kit, failing through the caller's fail
require() {
  for tool in "$@"; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
  done
  [ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
}

# libraries
platform=${FLOW_HOME:-}/platforms/ihp-sg13g2
slow=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# input files
present() {
  for file in "$@"; do
    [ -f "$file" ] || fail "$file is missing"
  done
}
