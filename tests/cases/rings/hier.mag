magic
tech sky130A
use ring ring_0
<< end >>
