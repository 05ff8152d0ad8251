# Planted copy of the project
# Sourced by the guard checks: sets copy to a fresh folder holding the project's files with the
# deliberate test bug $1 applied, removed again when the script exits.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# copy the tracked and new files, then plant the bug
echo "$(basename "$0" .sh): copying the project to $copy and applying $1"
(cd "$root" && git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy")
(cd "$copy" && patch -s -p1 < "$1")
