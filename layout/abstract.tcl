# LEF abstract of the edit cell, written to build/lef once its GDS is out. the outline is set to the
# GDS extent because magic's own ends at the metal, inside the outer implant. it is set after gds
# write so that the GDS gains no boundary layer, and in um because the property reads lambda.
# -nomaster drops the n-well obstruction that -hide would stretch over p-wells as well.
# when ../lef is missing, magic looks for it along its cell search path and can write into the
# PDK's libs.ref, and on a bad option it only prints its help, so the folder is made first and the
# file is checked
proc write_abstract {cell width height} {
    property FIXED_BBOX [format {0um 0um %.3fum %.3fum} $width $height]
    property LEFsymmetry "X Y R90"
    file mkdir ../lef
    file delete -force ../lef/$cell.lef
    lef write ../lef/$cell.lef -hide -nomaster
    if {![file exists ../lef/$cell.lef] || ![file size ../lef/$cell.lef]} {
        puts stderr "no LEF written for $cell"
        exit 1
    }
}
