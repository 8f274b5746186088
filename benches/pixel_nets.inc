* probed nets of the 16 pixels in pixel order, for the control sections of the column decks
* The names are written out in full, because signoff maps a written path onto the
* extracted core's net names and leaves a name built at run time as it is.
set vp_nets = ( xcore0.xpix0.vp xcore0.xpix1.vp xcore0.xpix2.vp xcore0.xpix3.vp xcore1.xpix0.vp xcore1.xpix1.vp xcore1.xpix2.vp xcore1.xpix3.vp xcore2.xpix0.vp xcore2.xpix1.vp xcore2.xpix2.vp xcore2.xpix3.vp xcore3.xpix0.vp xcore3.xpix1.vp xcore3.xpix2.vp xcore3.xpix3.vp )
set vpf_nets = ( xcore0.xpix0.vpf xcore0.xpix1.vpf xcore0.xpix2.vpf xcore0.xpix3.vpf xcore1.xpix0.vpf xcore1.xpix1.vpf xcore1.xpix2.vpf xcore1.xpix3.vpf xcore2.xpix0.vpf xcore2.xpix1.vpf xcore2.xpix2.vpf xcore2.xpix3.vpf xcore3.xpix0.vpf xcore3.xpix1.vpf xcore3.xpix2.vpf xcore3.xpix3.vpf )
set vfb_nets = ( xcore0.xpix0.xrec.vfb xcore0.xpix1.xrec.vfb xcore0.xpix2.xrec.vfb xcore0.xpix3.xrec.vfb xcore1.xpix0.xrec.vfb xcore1.xpix1.xrec.vfb xcore1.xpix2.xrec.vfb xcore1.xpix3.xrec.vfb xcore2.xpix0.xrec.vfb xcore2.xpix1.xrec.vfb xcore2.xpix2.xrec.vfb xcore2.xpix3.xrec.vfb xcore3.xpix0.xrec.vfb xcore3.xpix1.xrec.vfb xcore3.xpix2.xrec.vfb xcore3.xpix3.xrec.vfb )
set vs_nets = ( xcore0.xpix0.vs xcore0.xpix1.vs xcore0.xpix2.vs xcore0.xpix3.vs xcore1.xpix0.vs xcore1.xpix1.vs xcore1.xpix2.vs xcore1.xpix3.vs xcore2.xpix0.vs xcore2.xpix1.vs xcore2.xpix2.vs xcore2.xpix3.vs xcore3.xpix0.vs xcore3.xpix1.vs xcore3.xpix2.vs xcore3.xpix3.vs )
set pixel_count = 16
