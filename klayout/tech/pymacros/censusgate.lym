<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>censusgate PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Load the censusgate PCell library

import os
import sys

# Put the repository on the path and register the library
sys.path.append(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
import censusgate.pcells
</text>
</klayout-macro>
