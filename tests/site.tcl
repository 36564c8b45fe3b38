#-----------------------------------------------------------------------
# site.tcl   placement site size for the OpenROAD trials
#-----------------------------------------------------------------------

# Width and height of the named site in um, from the LEFs read so far.
proc site_size {site} {
    foreach lib [[ord::get_db] getLibs] {
        set master [$lib findSite $site]
        if {$master ne "NULL"} {
            return [list [ord::dbu_to_microns [$master getWidth]] \
                         [ord::dbu_to_microns [$master getHeight]]]
        }
    }
    error "no site $site in the LEFs read"
}
