"""klayout.db compactor: the only stage that draws polygons."""
