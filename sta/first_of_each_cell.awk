# the header and the first CELL entry of each CELLTYPE of an SDF written by ebpulse.views.sdf
NR == 1 { print; print "// cut by make samples to its header and the first CELL entry of each CELLTYPE"; next }
/^  \(CELL$/ { inside = 1; block = $0 "\n"; next }
inside {
    block = block $0 "\n"
    if ($0 ~ /CELLTYPE/) type = $0
    if ($0 ~ /^  \)$/) {
        inside = 0
        if (!(type in seen)) { seen[type] = 1; printf "%s", block }
    }
    next
}
{ print }
