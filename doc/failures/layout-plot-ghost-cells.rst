Cell names over the layout plot
===============================

The layout plot drawn from the OpenROAD flow scripts' own gcd example on asap7 (flow/plot_layout.py with the example's routed database, before the change below) showed every standard cell as an empty frame with its name written across it, so the rows were covered in overlapping text. KLayout's LEF and DEF reader, in its default macro mode, takes a LEF macro with a FOREIGN name as a reference to a layout that it expects from a GDS file. None is given, so each cell was left as a ghost cell, which the view draws as a named frame.

The script now sets the reader's macro resolution mode to 1, which always builds the cells from their LEF views. The same database then read with no ghost cells, and the plot shows the routing without the names.
