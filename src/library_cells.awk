# the brief names of [library] cells in a signoff configuration, in their order. A list that spans lines is
# refused, because the file is read one line at a time.
function fail(message) {
  print FILENAME ": " message > "/dev/stderr"
  failed = 1
  exit 1
}

function trimmed(text) {
  gsub(/^[[:space:]]+|[[:space:]]+$/, "", text)
  return text
}

BEGIN { suffix = "_ASAP7_75t_R" }

/^[[:space:]]*\[/ {
  table = $0
  sub(/#.*/, "", table)
  gsub(/[[:space:]]/, "", table)
  next
}

table == "[library]" && /^[[:space:]]*cells[[:space:]]*=/ {
  if (found++) fail("[library] cells is given twice")
  list = $0
  sub(/#.*/, "", list)
  sub(/^[^=]*=/, "", list)
  list = trimmed(list)
  if (list !~ /^\[.*\]$/) fail("[library] cells is not a list on one line")
  list = trimmed(substr(list, 2, length(list) - 2))
  sub(/,$/, "", list)
  if (list == "") fail("[library] cells names no cell")

  count = split(list, items, ",")
  for (i = 1; i <= count; i++) {
    item = trimmed(items[i])
    if (item !~ /^"[^"]*"$/ && item !~ /^'[^']*'$/) fail("[library] cells holds an entry that is not a cell name")
    cell = substr(item, 2, length(item) - 2)
    stem = length(cell) - length(suffix)
    if (stem <= 0 || substr(cell, stem + 1) != suffix)
      fail("[library] cells names " cell ", which lacks the kit's suffix " suffix)
    name = substr(cell, 1, stem)
    if (name in seen) fail("[library] cells names " cell " twice")
    seen[name] = 1
    cells = cells (cells == "" ? "" : " ") name
  }
}

END {
  if (failed) exit 1
  if (!found) fail("[library] cells is missing")
  print cells
}
