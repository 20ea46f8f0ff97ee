* pixel_column: two source-follower pixel rows on one column, and the column wire
.subckt pixel_column col rsa rsb fda fdb vpix
xfollower_a vpix fda source_a 0 sg13_hv_nmos w=2u l=0.5u
xselect_a source_a rsa col 0 sg13_hv_nmos w=2u l=0.5u
xfollower_b vpix fdb source_b 0 sg13_hv_nmos w=2u l=0.5u
xselect_b source_b rsb col 0 sg13_hv_nmos w=2u l=0.5u
xwire col 0 cap_cmim w=25.8u l=25.8u
.ends pixel_column
