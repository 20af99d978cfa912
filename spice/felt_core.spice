* felt_core: integrator OTA, reset switch, Cint, reference selector, comparator
.subckt felt_core VDDA VSS PB NB VG INN SNS_IN OUT VSTART VSTOP RST DLY1 DLY0 SEL CMP
* the OTA's INN is a pin of its own, joined to SNS_IN one level up, so a bench can break the loop
xota   VDDA VSS PB NB VG INN OUT felt_ota
xrst   VDDA VSS RST DLY1 DLY0 SNS_IN OUT felt_rst
xcint  SNS_IN OUT felt_cint
xref   VDDA VSS SEL VSTART VSTOP REF felt_refsel
xcmp   VDDA VSS PB NB OUT REF CMP felt_cmp

* wire loads
.ends felt_core
