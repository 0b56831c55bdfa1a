* dio_ss calls an include that is not there, dio_ff adds garbled cards

.LIB dio_tt
  .param unused_scale = 1.0
  .include "diodes.lib"
  .include "esd.lib"
.ENDL dio_tt

.LIB dio_ss
  .include "diodes.lib"
  .include "absent.lib"
.ENDL dio_ss

.LIB dio_ff
  .include "diodes.lib"
  .include "esd.lib"
  .include "garbled.lib"
.ENDL dio_ff
