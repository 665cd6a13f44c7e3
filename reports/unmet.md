# Not met or not built

The one list of what Igra does not meet or has not built: every cell and table kind of the target (spec/target.toml) that no written library under samples/ holds, every model the accuracy gate left out of a written library (the characterisation reports' "Left out of the written library"), every planted fault of the target without its CI test, and every measured figure short of its bound (spec/bounds.toml). CI prints it; no release is tagged while it holds a row. It is made by `igra unmet` from committed files and the kit's shipped Liberty, and tests/unit/test_unmet.py fails when it differs from what `igra unmet` writes. A specification key is a bound of spec/bounds.toml, or target.* of spec/target.toml.

## Cells built

Cells in a written library, of the kit's cells of each family at each flavour and corner.

| family | R TT | R FF | R SS | L TT | L FF | L SS | SL TT | SL FF | SL SS |
|---|---|---|---|---|---|---|---|---|---|
| SEQ | 7 of 34 | 7 of 34 | 7 of 34 | 7 of 34 | 0 of 34 | 0 of 34 | 7 of 34 | 0 of 34 | 0 of 34 |
| INVBUF | 2 of 37 | 2 of 37 | 2 of 37 | 0 of 37 | 0 of 37 | 0 of 37 | 0 of 37 | 0 of 37 | 0 of 37 |
| SIMPLE | 8 of 56 | 8 of 56 | 8 of 56 | 0 of 56 | 0 of 56 | 0 of 56 | 0 of 56 | 0 of 56 | 0 of 56 |
| AO | 1 of 42 | 1 of 42 | 1 of 42 | 0 of 42 | 0 of 42 | 0 of 42 | 0 of 42 | 0 of 42 | 0 of 42 |
| OA | 1 of 34 | 1 of 34 | 1 of 34 | 0 of 34 | 0 of 34 | 0 of 34 | 0 of 34 | 0 of 34 | 0 of 34 |
| all | 19 of 203 | 19 of 203 | 19 of 203 | 7 of 203 | 0 of 203 | 0 of 203 | 7 of 203 | 0 of 203 | 0 of 203 |

## Not met or not built: 71 rows

| figure | measured | bound | specification key | printed by | reason |
|---|---|---|---|---|---|
| SEQ R TT: cells not built | 27 of 34 not built: DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DHLx1, DHLx3, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ R FF: cells not built | 27 of 34 not built: DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DHLx1, DHLx3, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ R SS: cells not built | 27 of 34 not built: DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DHLx1, DHLx3, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ L TT: cells not built | 27 of 34 not built: DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DHLx1, DHLx3, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ L FF: cells not built | 34 of 34 not built: DFFASRHQNx1, DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4, DHLx1, DHLx2, DHLx3, DLLx1, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx2, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ L SS: cells not built | 34 of 34 not built: DFFASRHQNx1, DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4, DHLx1, DHLx2, DHLx3, DLLx1, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx2, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ SL TT: cells not built | 27 of 34 not built: DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DHLx1, DHLx3, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ SL FF: cells not built | 34 of 34 not built: DFFASRHQNx1, DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4, DHLx1, DHLx2, DHLx3, DLLx1, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx2, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| SEQ SL SS: cells not built | 34 of 34 not built: DFFASRHQNx1, DFFHQNx1, DFFHQNx2, DFFHQNx3, DFFHQx4, DFFLQNx1, DFFLQNx2, DFFLQNx3, DFFLQx4, DHLx1, DHLx2, DHLx3, DLLx1, DLLx2, DLLx3, ICGx1, ICGx2, ICGx2p67DC, ICGx3, ICGx4DC, ICGx4, ICGx5, ICGx5p33DC, ICGx6p67DC, ICGx8DC, SDFHx1, SDFHx2, SDFHx3, SDFHx4, SDFLx1, SDFLx2, SDFLx3, SDFLx4, ASYNC_DFFHx1 | all 34 built | target.families.SEQ | `igra unmet` | not built yet |
| INVBUF R TT: cells not built | 35 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF R FF: cells not built | 35 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF R SS: cells not built | 35 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF L TT: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF L FF: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF L SS: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF SL TT: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF SL FF: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| INVBUF SL SS: cells not built | 37 of 37 not built: BUFx10, BUFx12, BUFx12f, BUFx16f, BUFx24, BUFx2, BUFx3, BUFx4, BUFx4f, BUFx5, BUFx6f, BUFx8, CKINVDCx10, CKINVDCx11, CKINVDCx12, CKINVDCx14, CKINVDCx16, CKINVDCx20, CKINVDCx5p33, CKINVDCx6p67, CKINVDCx8, CKINVDCx9p33, HB1xp67, HB2xp67, HB3xp67, HB4xp67, INVx11, INVx13, INVx1, INVx2, INVx3, INVx4, INVx5, INVx6, INVx8, INVxp33, INVxp67 | all 37 built | target.families.INVBUF | `igra unmet` | not built yet |
| SIMPLE R TT: cells not built | 48 of 56 not built: AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, XNOR2x1, XNOR2x2, XOR2x1, XOR2x2 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE R FF: cells not built | 48 of 56 not built: AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, XNOR2x1, XNOR2x2, XOR2x1, XOR2x2 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE R SS: cells not built | 48 of 56 not built: AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, XNOR2x1, XNOR2x2, XOR2x1, XOR2x2 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE L TT: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE L FF: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE L SS: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE SL TT: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE SL FF: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| SIMPLE SL SS: cells not built | 56 of 56 not built: AND2x2, AND2x4, AND2x6, AND3x1, AND3x2, AND3x4, AND4x1, AND4x2, AND5x1, AND5x2, FAx1, HAxp5, MAJIxp5, MAJx2, MAJx3, NAND2x1, NAND2x1p5, NAND2x2, NAND2xp33, NAND2xp5, NAND2xp67, NAND3x1, NAND3x2, NAND3xp33, NAND4xp25, NAND4xp75, NAND5xp2, NOR2x1, NOR2x1p5, NOR2x2, NOR2xp33, NOR2xp67, NOR3x1, NOR3x2, NOR3xp33, NOR4xp25, NOR4xp75, NOR5xp2, OR2x2, OR2x4, OR2x6, OR3x1, OR3x2, OR3x4, OR4x1, OR4x2, OR5x1, OR5x2, TIEHIx1, TIELOx1, XNOR2x1, XNOR2x2, XNOR2xp5, XOR2x1, XOR2x2, XOR2xp5 | all 56 built | target.families.SIMPLE | `igra unmet` | not built yet |
| AO R TT: cells not built | 41 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO R FF: cells not built | 41 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO R SS: cells not built | 41 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO L TT: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO L FF: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO L SS: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO SL TT: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO SL FF: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| AO SL SS: cells not built | 42 of 42 not built: A2O1A1Ixp33, A2O1A1O1Ixp25, AO211x2, AO21x1, AO21x2, AO221x1, AO221x2, AO222x2, AO22x1, AO22x2, AO31x2, AO322x2, AO32x1, AO32x2, AO331x1, AO331x2, AO332x1, AO332x2, AO333x1, AO333x2, AO33x2, AOI211x1, AOI211xp5, AOI21x1, AOI21xp33, AOI21xp5, AOI221x1, AOI221xp5, AOI222xp33, AOI22x1, AOI22xp33, AOI22xp5, AOI311xp33, AOI31xp33, AOI31xp67, AOI321xp33, AOI322xp5, AOI32xp33, AOI331xp33, AOI332xp33, AOI333xp33, AOI33xp33 | all 42 built | target.families.AO | `igra unmet` | not built yet |
| OA R TT: cells not built | 33 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA R FF: cells not built | 33 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA R SS: cells not built | 33 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA L TT: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA L FF: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA L SS: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA SL TT: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA SL FF: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| OA SL SS: cells not built | 34 of 34 not built: O2A1O1Ixp33, O2A1O1Ixp5, OA211x2, OA21x2, OA221x2, OA222x2, OA22x2, OA31x2, OA331x1, OA331x2, OA332x1, OA332x2, OA333x1, OA333x2, OA33x2, OAI211xp5, OAI21x1, OAI21xp33, OAI21xp5, OAI221xp5, OAI222xp33, OAI22x1, OAI22xp33, OAI22xp5, OAI311xp33, OAI31xp33, OAI31xp67, OAI321xp33, OAI322xp33, OAI32xp33, OAI331xp33, OAI332xp33, OAI333xp33, OAI33xp33 | all 34 built | target.families.OA | `igra unmet` | not built yet |
| R TT: internal_power not built | 17 of 17 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.internal_power | `igra unmet` | not built yet |
| R TT: leakage_power not built | 19 of 19 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.leakage_power | `igra unmet` | not built yet |
| R FF: internal_power not built | 17 of 17 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.internal_power | `igra unmet` | not built yet |
| R FF: leakage_power not built | 19 of 19 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.leakage_power | `igra unmet` | not built yet |
| R SS: internal_power not built | 17 of 17 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.internal_power | `igra unmet` | not built yet |
| R SS: leakage_power not built | 19 of 19 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.leakage_power | `igra unmet` | not built yet |
| L TT: constraint not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.constraint | `igra unmet` | not built yet |
| L TT: internal_power not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.internal_power | `igra unmet` | not built yet |
| L TT: leakage_power not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.leakage_power | `igra unmet` | not built yet |
| SL TT: constraint not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.constraint | `igra unmet` | not built yet |
| SL TT: internal_power not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.internal_power | `igra unmet` | not built yet |
| SL TT: leakage_power not built | 7 of 7 built cells that should hold it: every one | held by every built cell whose kit model holds it | target.table_kinds.leakage_power | `igra unmet` | not built yet |
| ASYNC_DFFHx1 at R TT: left out of the written library | cell_fall 33.4 %, fall_capacitance 56.9 %, rise_capacitance 56.9 % | ≤ 25 % | kit_median.plain | `make samples` → reports/asap7_R_TT.md | left out: over its bound (plain netlist); the independent experiment, ASYNC_DFFHx1 cell_fall: Igra 3 of 3, kit 0 of 3 consistent; ASYNC_DFFHx1 fall_capacitance: Igra 3 of 3, kit 0 of 3 consistent; ASYNC_DFFHx1 rise_capacitance: Igra 3 of 3, kit 0 of 3 consistent |
| non_seq_setup_rising of DFFASRHQNx1 at R TT: left out of the written library | 30.8 % | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_TT.md | left out: over its bound (extracted netlist); the independent experiment, DFFASRHQNx1 non_seq_setup_rising: Igra 3 of 3, kit 0 of 3 consistent |
| non_seq_hold_rising of DFFASRHQNx1 at R TT: left out of the written library | 27.4 % (missed at R FF) | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_TT.md | left out: missed at R FF, and every corner of a flavour holds the same arcs (extracted netlist) |
| ASYNC_DFFHx1 at R FF: left out of the written library | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain | `make samples` → reports/asap7_R_FF.md | left out: no kit table to compare with (plain netlist) |
| non_seq_hold_rising of DFFASRHQNx1 at R FF: left out of the written library | 27.4 % | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_FF.md | left out: over its bound (extracted netlist); the independent experiment, DFFASRHQNx1 non_seq_hold_rising: Igra 3 of 3, kit 1 of 3 consistent |
| non_seq_setup_rising of DFFASRHQNx1 at R FF: left out of the written library | 34.4 % | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_FF.md | left out: over its bound (extracted netlist); the independent experiment, DFFASRHQNx1 non_seq_setup_rising: Igra 3 of 3, kit 1 of 3 consistent |
| ASYNC_DFFHx1 at R SS: left out of the written library | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain | `make samples` → reports/asap7_R_SS.md | left out: no kit table to compare with (plain netlist) |
| non_seq_setup_rising of DFFASRHQNx1 at R SS: left out of the written library | 30.8 % (missed at R TT) | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_SS.md | left out: missed at R TT, and every corner of a flavour holds the same arcs (extracted netlist) |
| non_seq_hold_rising of DFFASRHQNx1 at R SS: left out of the written library | 27.4 % (missed at R FF) | ≤ 25 % | kit_median.constraint | `make samples` → reports/asap7_R_SS.md | left out: missed at R FF, and every corner of a flavour holds the same arcs (extracted netlist) |
| ASYNC_DFFHx1 at L TT: left out of the written library | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain | `make corners` → reports/asap7_L_TT.md | left out: no kit table to compare with (plain netlist) |
| ASYNC_DFFHx1 at SL TT: left out of the written library | no kit table for cell_fall, cell_rise, fall_capacitance, fall_transition, rise_capacitance, rise_transition | ≤ 25 % | kit_median.plain | `make corners` → reports/asap7_SL_TT.md | left out: no kit table to compare with (plain netlist) |
| SDFHx2 CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) rise_constraint at (40), R TT: inconsistent with its independent experiment | library 56.25, independent 53.09 | value + δ passes, value − δ fails; δ = max(2 ps, 5 % of the value) | independent.delta_floor | `make verification` → reports/verification.md | passes at −δ under every condition (pessimistic) |
| SDFHx2 CLK->CLK min_pulse_width when (SE * SI) + (!SE * D) rise_constraint at (40), R SS: inconsistent with its independent experiment | library 86.12, independent 80.74 | value + δ passes, value − δ fails; δ = max(2 ps, 5 % of the value) | independent.delta_floor | `make verification` → reports/verification.md | passes at −δ under every condition (pessimistic) |
| parallel efficiency at 8 workers | 0.76 | ≥ 0.85 | parallel_efficiency | `python bench/parallel.py --report reports/parallel.md` | blocked: this host's own efficiency at 8 processes (a pure CPU loop) is 0.70 |
