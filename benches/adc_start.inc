* START STATE
* Every run starts from the operating point with RST_N low, so the reference,
* VCMT and pump networks begin settled. The logic's outputs only reach their
* reset values 0.2 ns into the run, so the boundary cells, the top plates and
* the bottom plates, which have no DC path while the drivers and switches are
* off, are held at their reset levels (TOP closed, drivers on at code 512)
* for the operating point.
.ic v(xadc.top_req)={vdd} v(xadc.drv_req)={vdd} v(xadc.track_req)=0 v(xadc.cmp_en)=0
.ic v(xadc.codep9)={vdd} v(xadc.codep8)=0 v(xadc.codep7)=0 v(xadc.codep6)=0 v(xadc.codep5)=0
+ v(xadc.codep4)=0 v(xadc.codep3)=0 v(xadc.codep2)=0 v(xadc.codep1)=0 v(xadc.codep0)=0
.ic v(xadc.coden9)=0 v(xadc.coden8)={vdd} v(xadc.coden7)={vdd} v(xadc.coden6)={vdd} v(xadc.coden5)={vdd}
+ v(xadc.coden4)={vdd} v(xadc.coden3)={vdd} v(xadc.coden2)={vdd} v(xadc.coden1)={vdd} v(xadc.coden0)={vdd}
.ic v(xadc.topp)={0.8*vref} v(xadc.topn)={0.8*vref}
.ic v(xadc.xdacp.b9)={vref} v(xadc.xdacp.b8)=0 v(xadc.xdacp.b7)=0 v(xadc.xdacp.b6)=0 v(xadc.xdacp.b5)=0
+ v(xadc.xdacp.b4)=0 v(xadc.xdacp.b3)=0 v(xadc.xdacp.b2)=0 v(xadc.xdacp.b1)=0 v(xadc.xdacp.b0)=0 v(xadc.xdacp.bt)=0
.ic v(xadc.xdacn.b9)=0 v(xadc.xdacn.b8)={vref} v(xadc.xdacn.b7)={vref} v(xadc.xdacn.b6)={vref} v(xadc.xdacn.b5)={vref}
+ v(xadc.xdacn.b4)={vref} v(xadc.xdacn.b3)={vref} v(xadc.xdacn.b2)={vref} v(xadc.xdacn.b1)={vref} v(xadc.xdacn.b0)={vref}
+ v(xadc.xdacn.bt)={vref}
