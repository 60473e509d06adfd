# Template hv: 4.07 um rows for the 3.3 V thick-oxide domain (g5v0d10v5 devices).
# Rails and taps: two met1 rails (VGND, VPWR) and a separate tap cell, as on
# the hd rows; see docs/hv.md for why.
# All numbers are integers in nm (Magic's internal grid is 5 nm, so every
# value is a multiple of 5).  Cell sources never contain any of these numbers.
# Spacings and enclosures are the sky130 rules as Magic's sky130A tech checks
# them; the site, row height, pin grid, tracks and device widths are this
# template's own data (no installed cell library has a 4.07 um row).

namespace eval ::vtr::tpl {}

set ::vtr::tpl::T {
    name      hv
    lib       vtr_hv
    site      unithv
    site_w    480
    height    4070
    # The li1 grid that pins sit on: 0.48 um vertical (one site), 0.37 um
    # horizontal (11 tracks of the 4.07 um row); flow/cfg/hv.cfg routes on it.
    pin_xgrid {240 480}
    pin_ygrid {185 370}
    symmetry  {X Y}

    # Devices: relative width 1.0 maps to these W; L is the g5v0d10v5 minimum.
    dev {
        n {layer mvnmos  diff mvndiff diffc mvndiffc model sky130_fd_pr__nfet_g5v0d10v5 wunit 750  wmin 420 lmin 500}
        p {layer mvpmos  diff mvpdiff diffc mvpdiffc model sky130_fd_pr__pfet_g5v0d10v5 wunit 1500 wmin 420 lmin 500}
    }
    # Body taps of the tap cell and the wells.
    tapdev {
        n {diff mvpsubdiff contact mvpsubdiffcont}
        p {diff mvnsubdiff contact mvnsubdiffcont}
    }
    well {
        n {layer pwell y1 0    y2 1800 xover 0}
        p {layer nwell y1 1800 y2 4260 xover 190}
    }
    # Rows: n diffusion grows up from ndiff_bot, p diffusion down from pdiff_top.
    ndiff_bot 300
    pdiff_top 3770
    # Tap diffusion rows in the tap cell (y1 y2), optionally with their own
    # width and licon enclosure in y (else tap_w and geom tap_encl_y).
    # The p-tap stands 1.0 um above the VGND edge, so that its HVNTM keep-out
    # (hvntm.6a, 0.185 around it, which Magic cuts out of the HVNTM it
    # derives) starts 0.815 um up: near the rail (0.30 um) the keep-out cut
    # Magic's HVNTM, bridged across the rail to MV n-diffusion of the row
    # below, into slivers (hvntm.1/2).  Its top keeps 0.76 um from MV
    # p-diffusion in the n-well (diff/tap.20 with .17/.19: 2.27 - 0.76).
    tap_rows {n {1000 1500} p {2600 3700}}
    tap_w 190

    # Rails: met1 straps centred on the cell edges, li1 under them, one mcon per site.
    rails {
        VGND {y 0    met1_hw 240 li_hw 85 side n}
        VPWR {y 4070 met1_hw 240 li_hw 85 side p}
    }
    body {VNB n VPB p}

    # Named y tracks (nm) that sources use for gate contacts and routes.
    tracks {
        gm 1665
        gn 1295
        gp 2035
        t1 555
        t2 1215
        t3 1695
        t4 2095
        t5 2775
        t6 3145
    }

    # Rules that keep a gate contact row away from each side's diffusion (y).
    gate_contact_rule {n licon.14 p licon.9+psd.5a}
    # Contact rows that diffusion contacts of each side keep clear of (li.3).
    contact_clear {n {gm gn} p {gm gp}}

    # Implants drawn edge to edge in GDS (as sky130_fd_sc_hd does), per Magic type
    # that needs them: GDS layer/datatype and enclosure of the devices (nm).
    # Each spans the cell's width and runs from its devices to the nearer
    # cell edge (bottom for the n row, top for the p row).
    implants {
        mvndiff    {gds {93 44} encl 125}
        mvnmos     {gds {93 44} encl 125}
        mvnsubdiff {gds {93 44} encl 125}
        mvpdiff    {gds {94 20} encl 125}
        mvpmos     {gds {94 20} encl 125}
        mvpsubdiff {gds {94 20} encl 125}
    }
    hvt_implant {types {} gds {78 44} encl 180}
    # past the cell's bottom and top edge, as sky130_fd_sc_hd's cells do
    implant_overhang 190
    # NPC over each row of poly contacts, edge to edge (Magic grows it 0.1
    # around each contact, which would leave npc.2 gaps between cells)
    # rows: contact rows the band spans (others get boxes of their own);
    # space: npc.2; diff_gap: licon.4 (NPC to a diffusion contact)
    band_implants {polycont {gds {95 20} encl 100 space 270 diff_gap 90 rows {gn gp}}}
    # HVI over the whole cell (and past its edges as far as the n-well goes),
    # so that abutted thick-oxide cells share one HVI region
    cover_implants {{gds {75 20} x1 -190 y1 -190 x2 190 y2 190}}
    # HVNTM over the n row of every cell (fills too), edge to edge,
    # from the VGND edge to y2: any sequence of cells, in rows flipped across
    # their rails, makes one region (hvntm.1/2 0.7 um; Magic's HVNTM of each
    # cell alone stops short of its edges).  y2 = highest MV n-diffusion +
    # hvntm.3 (the retargeter checks both): encl over the 'enclose' types,
    # clear from the 'clear' types (hvntm.5, hvntm.6a).
    # The tap implant of each tap row: 'edge' runs to the nearer cell edge,
    # 'tap' stays over the tap (grown by its enclosure; across the tap cell):
    # the taps' PSDM and NSDM then stay clear of the rails, where a tap or a
    # cell's tap column (off the site grid) in the row across, less than
    # psdm.1/nsdm.1 (0.38 um) aside, broke them; the band of a cell with a
    # tap column runs on between its tap and the rail.
    tap_implant {n tap p tap}
    # At the cell edges the band reaches edge_over past them: hvntm.3 less
    # the diffusion's edge distance (difftap.15a/2), as far as Magic's own
    # HVNTM of a diffusion at that distance; a p+ tap keeps the edge rule's
    # 0.22 um, so hvntm.6a holds against a neighbour's band.
    # Around a p+ tap the band is cut (the cut at least 'gap' wide, hvntm.2);
    # a piece left at the cell edge narrower than 'width' (hvntm.1) is
    # dropped: the tap cell has no band (its neighbours' bands end at its
    # edges, 0.22 um from its p-tap).
    # Rules of Magic's drc(full) that check a layer Magic derives itself and
    # does not read from GDS: HVNTM (sky130A.tech: MV n-diffusion grown 0.185,
    # bridged and closed, less 0.185 around MV p+; 'ignore HVNTM' on reading),
    # so the drawn band above does not reach them.  Where cells of two rows
    # meet across a VGND rail, Magic's bridges can leave 0.69-0.70 um notches
    # (docs/hv.md "HVNTM"); checks that see boxes of these rules alone list
    # them in the unmet list (signoff/drc_magic.sh MAGIC_DERIVED).
    magic_derived {hvntm.1 hvntm.2}
    hvntm_band {gds {125 20} y2 1235 enclose {mvndiff mvnmos} encl 185 clear {mvpdiff mvpmos mvpsubdiff} space 185 width 700 gap 700 edge_over 35}

    # Drawing sizes (nm)
    geom {
        licon      170
        diff_encl_x 40
        diff_encl_y 60
        li_encl     80
        li_w        170
        poly_encl_x 50
        poly_encl_y 80
        poly_ext    130
        gate_contact_shift 390
        mcon        170
        m1_encl_x   60
        m1_encl_y   30
        m1_w        140
        tap_encl_y  120
    }

    # Latch-up: Magic's LU.2/LU.3 (sky130A.tech) grow each tap contact by
    # 14.915 um (17 x 0.84 + 0.635); from the tap's centre line that is
    # 14.83 um.  With the tap cell (0.96 um) on either side of a cell, the
    # widest cell whose diffusion stays in reach is 2 x (14.83 - 0.48) um.
    # A source's `tap NAME -keep latchup` column stays only in a cell wider
    # than this (docs/format.md).
    lu_span 28700

    # Speed of the rows for the functional bench of sequential cells on the
    # extracted netlist (char/seqsim.py): half clock period in ps.  9 ns: at
    # 6 ns the reset of saffscan_x1 at ss (asserted 1.5 ns before a sample)
    # left Q_N moving 60 mV over the last 0.5 ns (limit 0.02 VDD).
    seq_half_ps 9000

    # The identity cells' offset-injection bench on the extracted netlist (kind puf,
    # versatrack/signoff/pufsim.py): evaluations of the alternating sequence at half period
    # eval_half_ps (CLK low, then high: the evaluate phase); its offset is
    # `multiple` x the smallest offset a short alternating sequence follows (to
    # follow_resolution_mv), never below floor_mv (the time step moves a decision by about
    # 2 mV); the decision searches with the latch preset bisect +-range_mv down to
    # resolution_mv, at half period search_half_ps; every deck at maximum time step tmax_ps; the
    # decision point with the latch preset 0 and 1 may differ by history_frac x sigma_mv, the
    # input-referred offset sigma of the first Monte Carlo estimate (reports/pufsa_offset_mc.md);
    # full rail: Q and Q_N within full_rail x VDD of their rails when CLK starts to fall.
    # The sense nodes are balanced when the extracted cell's systematic offset (its mean
    # decision point) is within bias_frac x sigma_mv (tests/puf_check.sh; else a row).
    # sigma_mv (hv): 32 seeded draws of tt_mm on the schematic (python3 -m versatrack.char.pufmc
    # --template hv --corner tt --draws 32 --seed 1): mean -0.0 mV, sigma 88.6 mV (95 %
    # 71.0..117.8; reports/pufsa_offset_mc.md).
    # char_mv: the input-referred offset (mV, of each sign) at which the Liberty's clock arcs,
    # their energies and the clock pin's power are characterized (versatrack/char/vchar.py).
    # The timing holds for instances whose offset is at least this (0.9 sigma: about 37 % of
    # instances have a larger one); a bit with a smaller offset resolves later or, with a slow
    # clock, not as its sign says.  With 20 and with 40 mV the characterization stopped: at CLK
    # slews of 0.651 and 1.5 ns (tt) a positive offset left Q at 0 (the decision point moves
    # with the clock's slew; the sign-off's bench, at 100 ps edges, follows 17.6 mV at tt);
    # with 80 mV every table slew follows at tt and ss.  At least the offset-injection test's
    # offset at every corner (tests/puf_check.sh compares).
    puf {
        evals          8
        multiple       1.25
        floor_mv       5
        range_mv       200
        eval_half_ps   4000
        search_half_ps 3000
        resolution_mv  0.25
        follow_resolution_mv 1
        history_frac   0.05
        sigma_mv       88.6
        full_rail      0.1
        bias_frac      0.1
        tmax_ps        5
        char_mv        80
    }

    # Corners (the kit's naming, process_temperature_voltage): the model section of the
    # combined library (g5v0d10v5 devices), VDD in mV, the temperature in degrees C, and
    # whether the library's views are made there.  Every script reads them from the
    # retargeter's export (build/<T>/template.json, retarget/export.tcl), none keeps a copy.
    corners {
        tt_025C_3v30 {section tt vdd_mv 3300 temp_c 25  views 1}
        ss_100C_3v00 {section ss vdd_mv 3000 temp_c 100 views 1}
        ff_n40C_3v60 {section ff vdd_mv 3600 temp_c -40 views 0}
    }

    # The library's cells, in the order of its views, each with its kind (as templates/hd.tcl);
    # the same sources as hd (saffscan_x1 keeps its latch-up tap column here: docs/hv.md).
    cells {
        inv_x1 logic  inv_x4 logic  buf_x2 logic  xor2_x1 logic  tiehi tie  tielo tie
        tap physical  fill1 physical  fill2 physical  fill4 physical  decap4 physical
        saffnand_x1 seq  dfftg_x1 seq  saffsym_x1 seq  saffscan_x1 seq
        pufsa_x1 puf
    }

    # Compactor spacing table: one kit rule per entry {name layerA layerB value exempt}.
    # exempt: "net" = shapes of one net may touch; "island" = same diffusion island.
    spacing {
        {poly.2     poly   poly   210 net}
        {licon.11   licond poly   55  {}}
        {licon.14   liconp ndiff  190 {}}
        {licon.9+psd.5a liconp pdiff 235 {}}
        {poly.4     poly   diff   75  island}
        {difftap.15a diff  diff   300 island}
        {licon.2    licond licond 170 net}
        {licon.2    liconp liconp 170 net}
        {licon.2    licond liconp 170 {}}
        {li.3       li     li     170 net}
        {ct.2       mcon   mcon   190 net}
        {m1.2       met1   met1   140 net}
        # a tap column in a logic cell (-keep latchup): MV p-tap to MV
        # n-diffusion (difftap.15b), MV n-tap to MV diffusion (difftap.3)
        {difftap.15b tap   ndiff  370 {}}
        {difftap.3  tap    pdiff  270 {}}
        {poly.4     poly   tap    75  {}}
        # the raised p-tap beside gate contacts: licon.9 + psd.5a to the
        # tap, and the NPC band's cut around the tap contact (licon.4
        # 0.09) beside the gate contact's NPC enclosure (0.1)
        {licon.9+psd.5a liconp tap 235 {}}
        {licon.4+npc    liconp licond 190 {}}
    }
    # Minimum distance of a layer to the cell edge, so that any two cells abut.
    # Implants are drawn to the edge (see implants), so diffusion only keeps
    # half of difftap.15a from it; a p-tap keeps difftap.15b (0.37 to MV
    # n-diffusion) less the neighbour's half.
    edge {
        {difftap.15a/2 diff  150}
        {poly.2/2     poly   105}
        {li.3/2       li     85}
        {m1.2/2       met1   70}
        {difftap.15b-difftap.15a/2 tap 220}
    }
}
