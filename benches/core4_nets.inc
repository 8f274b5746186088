* probed nets of the rig's four pixels in pixel order, written out in full for signoff's mapping
set vp_nets = ( xcore0.xpix0.vp xcore0.xpix1.vp xcore0.xpix2.vp xcore0.xpix3.vp )
set vpf_nets = ( xcore0.xpix0.vpf xcore0.xpix1.vpf xcore0.xpix2.vpf xcore0.xpix3.vpf )
set vfb_nets = ( xcore0.xpix0.xrec.vfb xcore0.xpix1.xrec.vfb xcore0.xpix2.xrec.vfb xcore0.xpix3.xrec.vfb )
set pixel_count = 4
