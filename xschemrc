# Kit set-up, then our own cells. PDK_ROOT defaults to /opt/pdk, as in the Makefile.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {set env(PDK_ROOT) /opt/pdk}
set risbi_kit_rc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file exists $risbi_kit_rc]} {
  # xschem hides the rcfile's own stderr, so the message goes to the terminal's
  set risbi_err [open /dev/stderr w]
  puts $risbi_err "xschemrc: the IHP SG13G2 kit is not under PDK_ROOT ($env(PDK_ROOT)); set PDK_ROOT to the folder that holds ihp-sg13g2"
  close $risbi_err
  exit 1
}
source $risbi_kit_rc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
