use borlet::error::Error;
use borlet::skip::Skipped;

#[test]
fn each_stage_counts_its_skips_and_keeps_its_first_message() {
    let mut skipped = Skipped::default();
    assert!(skipped.is_empty());
    assert_eq!(skipped.describe(), "none skipped");
    skipped.count("tails", &Error("vgs 2.1 V lies outside the table".into()));
    skipped.count("input pairs", &Error("L = 9 um lies outside the table".into()));
    skipped.count("tails", &Error("vgs 2.3 V lies outside the table".into()));
    assert_eq!(skipped.total(), 3);
    assert_eq!(
        skipped.describe(),
        "1 input pairs skipped for an error (first: L = 9 um lies outside the table); \
         2 tails skipped for an error (first: vgs 2.1 V lies outside the table)"
    );
}

#[test]
fn a_search_of_errors_alone_stops_with_them() {
    let mut skipped = Skipped::default();
    skipped.count("OTAs", &Error("no operating point".into()));
    let error = skipped.only_errors::<()>("ota").unwrap_err().0;
    assert_eq!(
        error,
        "ota: every candidate failed for an error, none for a shortfall: \
         1 OTAs skipped for an error (first: no operating point)"
    );
}
