# merges the per-cell libraries of one corner: the header of the first, then every cell group
FNR == 1 { pending = ""; inside = 0; library = 0 }
/^library \(/ { library = 1 }
/^  cell \(/ { inside = 1; if (header == "") header = pending }
inside { cells = cells $0 "\n"; if ($0 == "  }") inside = 0; next }
/ is left out / { notes = notes $0 "\n"; next }
header == "" && library { pending = pending $0 "\n" }
header == "" && !library && /^\/\*/ { pending = pending $0 "\n" }
END {
  if (header == "") { print "liberty_merge: no cell to merge" > "/dev/stderr"; exit 1 }
  printf "%s%s%s}\n", header, notes, cells
}
